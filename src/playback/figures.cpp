// The playback's figures
#include "playback/figures.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>

#include "spice/runner.hpp"
#include "util/error.hpp"

namespace fs = std::filesystem;

namespace tla::playback {

const char* const kFigureNames[kFigures] = {"transfer_delay_ratio_max", "transfer_slew_ratio_max", "driver_ratio_max",
                                            "model_arrival_ratio_max", "model_slew_ratio_max"};

double bound_ps(double tree_ps) { return std::max(kBoundPct / 100 * std::abs(tree_ps), kBoundFloorPs); }

double ratio(double model_ps, double tree_ps) {
  if (!std::isfinite(model_ps) || !std::isfinite(tree_ps)) throw RunError("a playback figure is not a number");
  return std::abs(model_ps - tree_ps) / bound_ps(tree_ps);
}

void Worst::take(double model, double tree, const std::string& place) {
  const double r = playback::ratio(model, tree);
  if (r <= ratio) return;
  ratio = r;
  model_ps = model;
  tree_ps = tree;
  where = place;
}

void Worst::take(const Worst& other) {
  if (!other.found() || other.ratio <= ratio) return;
  *this = other;
}

bool TreeFigures::misses() const {
  return std::any_of(std::begin(worst), std::end(worst), [](const Worst& w) { return w.ratio > 1; });
}

Figure TreeFigures::worst_figure() const {
  int k = 0;
  for (int i = 1; i < kFigures; ++i)
    if (worst[i].ratio > worst[k].ratio) k = i;
  return static_cast<Figure>(k);
}

TreeFigures judge_tree(const rc::Tree& tree, const study::TreeResult& full, const study::TreeResult& pi) {
  TreeFigures out;
  out.tree = tree.name;
  const auto sinks = tree.sinks();
  for (int k = 0; k < 2; ++k) {
    const study::TreeEvent &e1 = full.events[k], &e2 = pi.events[k];
    if (e1.edge != e2.edge) throw RunError(tree.name + ": the two runs' event " + std::to_string(k + 1) + " make different edges");
    const auto count = [&](const std::vector<double>& v, const char* what) {
      if (v.size() != sinks.size()) throw RunError(tree.name + ": " + what + " of " + std::to_string(v.size()) + " sinks, not " + std::to_string(sinks.size()));
    };
    count(e1.sink_ps, "run 1 holds arrivals");
    count(e1.sink_slew_ps, "run 1 holds slews");
    count(e1.played_ps, "run 1 holds port arrivals");
    count(e1.played_slew_ps, "run 1 holds port slews");
    count(e2.played_ps, "run 2 holds port arrivals");
    count(e2.played_slew_ps, "run 2 holds port slews");

    // Judge the driver pin
    const std::string edge = " " + e1.edge;
    out.worst[driver].take(e2.driver_ps, e1.driver_ps, tree.name + " driver pin" + edge + " (arrival)");
    out.worst[driver].take(e2.driver_slew_ps, e1.driver_slew_ps, tree.name + " driver pin" + edge + " (slew)");

    // Judge every sink
    for (size_t i = 0; i < sinks.size(); ++i) {
      const std::string where = tree.name + " " + tree.nodes[sinks[i]].name + edge;
      out.worst[transfer_delay].take(e1.played_ps[i] - e1.driver_ps, e1.sink_ps[i] - e1.driver_ps, where);
      out.worst[transfer_slew].take(e1.played_slew_ps[i], e1.sink_slew_ps[i], where);
      out.worst[model_arrival].take(e2.played_ps[i], e1.sink_ps[i], where);
      out.worst[model_slew].take(e2.played_slew_ps[i], e1.sink_slew_ps[i], where);
      ++out.sink_edges;
    }
  }
  return out;
}

Totals totals(const std::vector<TreeFigures>& trees) {
  Totals t;
  for (const auto& tree : trees) {
    if (tree.misses()) {
      t.left_out.push_back(tree.tree);
      continue;
    }
    for (int k = 0; k < kFigures; ++k) t.worst[k].take(tree.worst[k]);
    t.sinks_judged += tree.sink_edges;
  }
  return t;
}

std::map<std::string, double> read_run_folder(const std::string& folder) {
  if (!fs::is_directory(folder)) throw InputError(folder, 0, "no run folder");
  if (!fs::exists(folder + "/figures.csv")) throw InputError(folder + "/figures.csv", 0, "the run folder holds no figures (an unfinished run)");
  return spice::read_figures(folder);
}

SinkChange sink_change(const rc::Tree& tree, const study::TreeResult& reference, const study::TreeResult& candidate) {
  SinkChange c;
  c.largest_ps = -1;
  const auto sinks = tree.sinks();
  const auto take = [&](double a, double b, const std::string& where) {
    const double d = std::abs(a - b);
    if (!std::isfinite(d)) throw RunError(where + ": not a number");
    if (d > c.largest_ps) {
      c.largest_ps = d;
      c.where = where;
    }
  };
  for (int k = 0; k < 2; ++k) {
    const study::TreeEvent &a = reference.events[k], &b = candidate.events[k];
    if (a.edge != b.edge) throw RunError(tree.name + ": the runs' event " + std::to_string(k + 1) + " make different edges");
    if (a.sink_ps.size() != sinks.size() || b.sink_ps.size() != sinks.size() || a.sink_slew_ps.size() != b.sink_slew_ps.size())
      throw RunError(tree.name + ": the runs hold different sinks");
    const std::string edge = " " + a.edge;
    take(a.driver_ps, b.driver_ps, tree.name + " driver pin" + edge + " (arrival)");
    take(a.driver_slew_ps, b.driver_slew_ps, tree.name + " driver pin" + edge + " (slew)");
    for (size_t i = 0; i < sinks.size(); ++i) {
      const std::string where = tree.name + " " + tree.nodes[sinks[i]].name + edge;
      take(a.sink_ps[i], b.sink_ps[i], where + " (arrival)");
      if (i < a.sink_slew_ps.size()) take(a.sink_slew_ps[i], b.sink_slew_ps[i], where + " (slew)");
    }
  }
  return c;
}

}  // namespace tla::playback
