#pragma once
// The step deck of one tree: the ramp, its time stages and the hand-over of node voltages between them.
#include <string>
#include <vector>

namespace tla::proof {

// One tran of a tree, from and to in global time (ps).
struct Stage {
  double from_ps = 0;
  double to_ps = 0;
};

// The stages from 0 to tstop. One stage while tstop/t_r spans at most `decades` decades; beyond that,
// equal spans in log time, each at most `decades` wide, the first ending at t_r * 10^(its span).
std::vector<Stage> plan_stages(double t_r_ps, double tstop_ps, double decades);

// A capacitor line of NAME.sp (lowercase, as ngspice keeps names). Lines that are not capacitors, or that
// are too short to be one, are passed over: ngspice itself reports a broken line.
struct Capacitor {
  std::string name, node_a, node_b;
};
std::vector<Capacitor> scan_capacitors(const std::string& sp_text);

struct StepInput {
  std::string tree, sp_path;
  double vdd = 0;
  double t_r_ps = 0;
  std::vector<Stage> stages;
  std::vector<std::string> sinks;
  std::vector<Capacitor> capacitors;  // needed only with more than one stage
};

// decks/rc_step.sp filled for one tree, with one filled decks/rc_stage.sp block a stage.
std::string fill_step_deck(const std::string& step_template, const std::string& stage_template, const StepInput& in,
                           const std::string& step_name, const std::string& stage_name);

}  // namespace tla::proof
