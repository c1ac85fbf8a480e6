#pragma once
// P3: ngspice runs of a cell driving an RC tree, on the characteriser's stimulus plans
#include <map>
#include <string>
#include <vector>

#include "char/arcs.hpp"
#include "rc/tree.hpp"

namespace tla::study {

// The tree as a subckt rc_tree whose ports are the driver node and then the sinks, in tree.sinks() order.
std::string tree_subckt(const rc::Tree& tree);

// The deck node of each sink: sink_ and the sink's SPICE node (rc::spice_nodes, which refuses two nodes on one).
std::vector<std::string> sink_nodes(const rc::Tree& tree);

// A sink is taken as settled after this many times the tree's largest T_D.
constexpr double kSettleTimeConstants = 6;

// Load for plan_arc whose settling allowance covers the tree: the larger of what a lumped C_total needs and four
// times the library's output transition at C_total (a weak cell past its max_capacitance settles slower than
// the characteriser allows for a load in its range), plus six times the largest T_D, so that the slowest sink is
// within 2% of its rail before the next edge.
double settle_load_ff(double c_total_ff, double transition_ps, double td_max_ps);

// The plan with every input held for delay_ps at cut_ps, after the clocked write and before the first measured
// edge (chr::written_by_ps()), so that a slow tree is back at its rail after the glitch that the write and the
// start from a set state leave on the output: 10 mV left on a sink of unbal_17_s3 moved its arrival by 5.5 ps.
// An input in a ramp at cut_ps, or a cut at or after the first measured edge, is an InputError.
chr::ArcPlan delay_first_event(const chr::ArcPlan& plan, double cut_ps, double delay_ps);

// Step control of a tree's run. A tree whose T_D,max is under 100 ps runs with the characteriser's largest step
// of 2 ps throughout. A slower tree's tail would take too many points at 2 ps, and a larger largest step alone
// stalls the cell ("Timestep too small") or moves its delay by up to 0.9 ps, so such a run takes T_D,max / 50 as
// its largest step and is paced instead: a source on a node of its own has a breakpoint every 2 ps from 10 ps
// before each input edge to window_ps after it, so the cell switches under the characteriser's step.
struct Pacing {
  double tmax_ps = 2;
  std::vector<std::pair<double, double>> windows;  // ps, merged and sorted
};
Pacing tree_pacing(const chr::ArcPlan& plan, double td_max_ps, double window_ps);

std::string tree_deck(const std::string& deck_template, const chr::ArcPlan& plan, const chr::Cell& cell, const chr::Thresholds& th,
                      const std::string& models, const std::string& netlist, const Pacing& pacing, const rc::Tree& tree);

// Figure names the deck prints: the driver pin's (as arc_delay.sp names them) and, per event and sink,
// delay_K_sI, before_K_sI and after_K_sI.
std::vector<std::string> tree_figures(const rc::Tree& tree);

// Arrivals of one run, input 50% to 50% of the output edge, in ps.
struct TreeEvent {
  std::string edge;  // rise | fall at the driver pin and every sink
  double driver_ps = 0;
  std::vector<double> sink_ps;  // tree.sinks() order
};

struct TreeResult {
  TreeEvent events[2];
  long points = 0;
};

// The driver pin is checked as the characteriser checks it (chr::arc_result); every sink must start and end each
// event within 2% of vdd of its rail, with a positive arrival. Anything else is a RunError naming the sink.
TreeResult tree_result(const std::map<std::string, double>& figures, const chr::ArcPlan& plan, const chr::Thresholds& th,
                       const rc::Tree& tree);

}  // namespace tla::study
