// P3, ngspice runs of a cell and tree
#pragma once
#include <map>
#include <string>
#include <vector>

#include "char/arcs.hpp"
#include "liberty/writer.hpp"
#include "rc/tree.hpp"

namespace tla::study {

// Write the tree as rc_tree
std::string tree_subckt(const rc::Tree& tree);

// Name each sink's deck node, and its wire model's port
std::vector<std::string> sink_nodes(const rc::Tree& tree);
std::vector<std::string> played_nodes(const rc::Tree& tree);

// A sink is taken as settled after this many times the tree's largest T_D.
constexpr double kSettleTimeConstants = 6;

// A weak cell past its max_capacitance settles slower than the characteriser allows for a load in its range, so
// the load taken covers four times the library's output transition too, plus six times the largest T_D.
double settle_load_ff(double c_total_ff, double transition_ps, double td_max_ps);

// Every input is held for delay_ps after the clocked write, so that a slow tree is back at its rail after the
// glitch that the write leaves on the output: 10 mV left on a sink of unbal_17_s3 moved its arrival by 5.5 ps.
chr::ArcPlan delay_first_event(const chr::ArcPlan& plan, double cut_ps, double delay_ps);

// A tree whose T_D,max is over 100 ps takes T_D,max / 50 as its largest step and is paced, because a larger step
// alone stalls the cell ("Timestep too small") or moves its delay by up to 0.9 ps. A source on a node of its own has
// a breakpoint every 2 ps from 10 ps before each input edge to window_ps after it, so the cell switches under the
// characteriser's step.
struct Pacing {
  double tmax_ps = 2;
  std::vector<std::pair<double, double>> windows;
};
Pacing tree_pacing(const chr::ArcPlan& plan, double td_max_ps, double window_ps);

// Plan a cell's run on a tree
struct TreeRun {
  chr::ArcPlan plan;
  Pacing pacing;
};
TreeRun plan_tree_run(const chr::Cell& cell, const chr::Arc& arc, const chr::SideState& side, const chr::Thresholds& th,
                      const liberty::Timing& timing, double max_capacitance_ff, double slew_ps, const rc::Tree& tree, double td_max_ps);

// What the driver pin carries: the tree, or in its place the π load of the tree's wire model (build/wire/TREE.sp).
// With a wire file, its transfer part senses the driver pin and drives one port a sink (played_NODE), which
// loads nothing. Slews adds the 10-90% time at every sink and port.
struct DeckLoad {
  bool pi = false;
  std::string wire_file;
  bool slews = false;
  bool transfer() const { return !wire_file.empty(); }
};

std::string tree_deck(const std::string& deck_template, const chr::ArcPlan& plan, const chr::Cell& cell, const chr::Thresholds& th,
                      const std::string& models, const std::string& netlist, const Pacing& pacing, const rc::Tree& tree,
                      const DeckLoad& load = {});

// Name the deck's figures
std::vector<std::string> tree_figures(const rc::Tree& tree, const DeckLoad& load = {});

// Arrivals from the input's 50%; each vector holds one value a sink where the deck measured it, else none.
struct TreeEvent {
  std::string edge;
  double driver_ps = 0, driver_slew_ps = 0;
  std::vector<double> sink_ps, sink_slew_ps, played_ps, played_slew_ps;
};

struct TreeResult {
  TreeEvent events[2];
  long points = 0;
};

// Every sink and port must start and end each event within 2% of vdd of its rail, with a positive arrival.
TreeResult tree_result(const std::map<std::string, double>& figures, const chr::ArcPlan& plan, const chr::Thresholds& th,
                       const rc::Tree& tree, const DeckLoad& load = {});

}  // namespace tla::study
