// The playback's figures
#pragma once
#include <map>
#include <string>
#include <vector>

#include "study/tree_sim.hpp"

namespace tla::playback {

// Every figure is |model - tree| over max(5% of the tree's value, 2 ps).
constexpr double kBoundPct = 5, kBoundFloorPs = 2;
double bound_ps(double tree_ps);
double ratio(double model_ps, double tree_ps);

// The largest ratio taken so far, and where it stands. Of two equal ratios the first stays.
struct Worst {
  double ratio = -1;
  double model_ps = 0, tree_ps = 0;
  std::string where;
  bool found() const { return ratio >= 0; }
  void take(double model_ps, double tree_ps, const std::string& where);
  void take(const Worst& other);
};

enum Figure { transfer_delay, transfer_slew, driver, model_arrival, model_slew, kFigures };
extern const char* const kFigureNames[kFigures];

// One tree's worst of each figure over both output edges. Run 1 drives the full tree with the transfer part
// sensing the driver pin; run 2 drives the pi load with the transfer part sensing.
struct TreeFigures {
  std::string tree;
  Worst worst[kFigures];
  size_t sink_edges = 0;
  bool misses() const;
  // Name its worst figure
  Figure worst_figure() const;
};
TreeFigures judge_tree(const rc::Tree& tree, const study::TreeResult& full, const study::TreeResult& pi);

// A tree that misses is left out: the figures cover the trees kept, and sinks_judged counts their sink edges.
struct Totals {
  Worst worst[kFigures];
  size_t sinks_judged = 0;
  std::vector<std::string> left_out;
};
Totals totals(const std::vector<TreeFigures>& trees);

// The figures of a finished run folder; a missing folder or figures.csv, or a garbled one, is refused.
std::map<std::string, double> read_run_folder(const std::string& folder);

// The largest change of any sink arrival or slew between two runs of one tree, such as run 1 without and with
// the transfer part.
struct SinkChange {
  double largest_ps = 0;
  std::string where;
};
SinkChange sink_change(const rc::Tree& tree, const study::TreeResult& reference, const study::TreeResult& candidate);

}  // namespace tla::playback
