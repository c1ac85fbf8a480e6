// Step deck of one tree
#pragma once
#include <string>
#include <vector>

namespace tla::proof {

// Span one tran
struct Stage {
  double from_ps = 0;
  double to_ps = 0;
};

// A run spanning more than `decades` decades of tstop/t_r is cut into equal spans of log time, the first ending at
// t_r * 10^(its span).
std::vector<Stage> plan_stages(double t_r_ps, double tstop_ps, double decades);

// Names are lowercase, as ngspice keeps them. A line too short to be a capacitor is passed over, because ngspice
// itself reports a broken line.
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
  std::vector<Capacitor> capacitors;
};

// Fill the step and stages
std::string fill_step_deck(const std::string& step_template, const std::string& stage_template, const StepInput& in,
                           const std::string& step_name, const std::string& stage_name);

}  // namespace tla::proof
