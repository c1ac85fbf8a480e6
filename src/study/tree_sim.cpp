// P3, ngspice runs of a cell and tree
#include "study/tree_sim.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "rc/spice_rc.hpp"
#include "spice/deck.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

namespace tla::study {

namespace {

constexpr double kSettleTransitions = 4;
constexpr int kSettleIterations = 60;

// Pace at the characteriser's step
constexpr double kStepPs = 2;
constexpr double kTailSteps = 50;
constexpr double kPaceLeadPs = 10;

// Wrap nodes ten a line
std::string wrapped(const std::string& head, const std::vector<std::string>& nodes, const std::string& tail) {
  std::ostringstream o;
  o << head;
  for (size_t i = 0; i < nodes.size(); ++i) o << (i && i % 10 == 0 ? "\n+ " : " ") << nodes[i];
  if (!tail.empty()) o << " " << tail;
  return o.str();
}

}  // namespace

std::vector<std::string> sink_nodes(const rc::Tree& tree) {
  const auto nodes = rc::spice_nodes(tree);
  std::vector<std::string> out;
  for (int s : tree.sinks()) out.push_back("sink_" + nodes[s]);
  if (out.empty()) throw InputError(tree.name, 0, "the tree has no sink");
  return out;
}

std::string tree_subckt(const rc::Tree& tree) {
  const auto nodes = rc::spice_nodes(tree);
  std::vector<std::string> ports = {nodes[0]};
  for (int s : tree.sinks()) ports.push_back(nodes[s]);
  std::string body = rc::write_spice(tree, "as tla audit reads it from the SPEF that OpenSTA reads");
  return wrapped(".subckt rc_tree", ports, "") + "\n" + body + ".ends rc_tree";
}

double settle_load_ff(double c_total_ff, double transition_ps, double td_max_ps) {
  const double needed = std::max(chr::settle_ps(c_total_ff), kSettleTransitions * transition_ps) + kSettleTimeConstants * td_max_ps;
  // Bisect on the allowance
  double low = c_total_ff, high = std::max(c_total_ff, 1.0);
  for (int i = 0; i < kSettleIterations && chr::settle_ps(high) < needed; ++i) high *= 2;
  if (chr::settle_ps(high) < needed) throw RunError("no load gives a settling allowance of " + format_number(needed) + " ps");
  for (int i = 0; i < kSettleIterations; ++i) {
    const double mid = (low + high) / 2;
    (chr::settle_ps(mid) < needed ? low : high) = mid;
  }
  return high;
}

chr::ArcPlan delay_first_event(const chr::ArcPlan& plan, double cut_ps, double delay_ps) {
  if (!(cut_ps < plan.events[0].t_ps)) throw InputError(plan.cell, 0, plan.arc + ": the hold comes after the first measured edge");
  chr::ArcPlan out = plan;
  if (!(delay_ps > 0)) return out;

  // Hold the inputs
  for (auto& [pin, w] : out.inputs) {
    chr::Waveform held;
    for (size_t i = 0; i < w.points.size(); ++i) {
      const auto& [t, level] = w.points[i];
      if (t <= cut_ps) {
        held.points.push_back(w.points[i]);
        continue;
      }
      if (held.points.empty()) throw InputError(plan.cell, 0, plan.arc + ": input " + pin + " starts after the hold");
      if (held.points.back().first < cut_ps) {
        // Refuse a ramp at the cut, which would stretch it.
        if (held.points.back().second != level)
          throw InputError(plan.cell, 0, plan.arc + ": input " + pin + " is in a ramp at " + format_number(cut_ps) + " ps");
        held.points.emplace_back(cut_ps, level);
      }
      if (held.points.back().first == cut_ps) held.points.emplace_back(cut_ps + delay_ps, held.points.back().second);
      held.points.emplace_back(t + delay_ps, level);
    }
    w = held;
  }

  // Move the events and tstop
  for (auto& e : out.events) {
    e.t_ps += delay_ps;
    e.end_ps += delay_ps;
  }
  out.tstop_ps += delay_ps;
  return out;
}

Pacing tree_pacing(const chr::ArcPlan& plan, double td_max_ps, double window_ps) {
  Pacing p;
  if (td_max_ps / kTailSteps <= kStepPs) return p;
  p.tmax_ps = td_max_ps / kTailSteps;

  // Merge the edge windows
  std::vector<std::pair<double, double>> spans;
  for (const auto& [pin, waveform] : plan.inputs)
    for (const auto& point : waveform.points)
      spans.emplace_back(std::max(0.0, point.first - kPaceLeadPs), std::min(plan.tstop_ps, point.first + window_ps));
  std::sort(spans.begin(), spans.end());
  for (const auto& s : spans) {
    if (!p.windows.empty() && s.first <= p.windows.back().second) p.windows.back().second = std::max(p.windows.back().second, s.second);
    else p.windows.push_back(s);
  }
  return p;
}

TreeRun plan_tree_run(const chr::Cell& cell, const chr::Arc& arc, const chr::SideState& side, const chr::Thresholds& th,
                      const liberty::Timing& timing, double max_capacitance_ff, double slew_ps, const rc::Tree& tree, double td_max_ps) {
  const double c_total = tree.c_total_ff();
  const double transition = std::max(timing.rise_transition.lookup(slew_ps, c_total), timing.fall_transition.lookup(slew_ps, c_total));
  const double load = settle_load_ff(c_total, transition, td_max_ps);
  TreeRun r;
  r.plan = delay_first_event(chr::plan_arc(cell, arc, side, th, slew_ps, load), chr::written_by_ps(), kSettleTimeConstants * td_max_ps);
  // Pace over the cell's allowance
  r.pacing = tree_pacing(r.plan, td_max_ps, chr::settle_ps(std::min(c_total, max_capacitance_ff)));
  return r;
}

std::vector<std::string> played_nodes(const rc::Tree& tree) {
  const auto nodes = rc::spice_nodes(tree);
  std::vector<std::string> out;
  for (int s : tree.sinks()) out.push_back("played_" + nodes[s]);
  if (out.empty()) throw InputError(tree.name, 0, "the tree has no sink");
  return out;
}

std::string tree_deck(const std::string& deck_template, const chr::ArcPlan& plan, const chr::Cell& cell, const chr::Thresholds& th,
                      const std::string& models, const std::string& netlist, const Pacing& pacing, const rc::Tree& tree,
                      const DeckLoad& load) {
  if (load.pi && !load.transfer()) throw InputError(tree.name, 0, "the pi load comes from a wire file, and none is named");

  // Fill the arc deck
  spice::Values v = chr::arc_values(plan, cell, th, models, netlist, pacing.tmax_ps);
  const auto nodes = sink_nodes(tree), ports = played_nodes(tree);
  const std::string out = v.at("out");
  std::string block = load.pi ? "Xpi " + out + " " + tree.name + "_pi" : tree_subckt(tree) + "\n" + wrapped("Xtree " + out, nodes, "rc_tree");
  if (load.transfer())
    block += "\n.include " + load.wire_file + "\n" + wrapped("Xtransfer " + out, ports, tree.name + "_transfer");
  v["tree"] = block;

  // Alternate the pacing levels, so that each breakpoint is a corner of the waveform.
  if (pacing.windows.empty()) {
    v["pace"] = "* no pacing: the largest step is the characteriser's";
  } else {
    std::ostringstream o;
    o << "Vpace pace 0 PWL(";
    long k = 0;
    for (const auto& [from, to] : pacing.windows)
      for (double t = from; t < to; t += kStepPs, ++k) o << (k && k % 8 == 0 ? "\n+ " : k ? " " : "") << format_number(t) << "p " << k % 2;
    o << ")\nRpace pace 0 1k";
    v["pace"] = o.str();
  }

  // Measure each sink and port
  for (int k = 1; k <= 2; ++k) {
    const std::string n = std::to_string(k);
    const std::string at = " td=" + v.at("t" + n) + " " + v.at("dir_" + n) + "=1";
    std::vector<std::string> lines;
    const auto measure = [&](const std::string& prefix, const std::string& s, const std::string& node) {
      lines.push_back("meas tran " + prefix + "delay" + s + " trig v(" + v.at("related") + ") val=" + v.at("v_in_" + n) + " td=" + v.at("t" + n) +
                      " " + v.at("dir_in_" + n) + "=1 targ " + node + " val=" + v.at("v_out_" + n) + at);
      if (load.slews)
        lines.push_back("meas tran " + prefix + "slew" + s + " trig " + node + " val=" + v.at("v_slew_from_" + n) + at + " targ " + node +
                        " val=" + v.at("v_slew_to_" + n) + at);
      lines.push_back("meas tran " + prefix + "before" + s + " find " + node + " at=" + v.at("t" + n));
      lines.push_back("meas tran " + prefix + "after" + s + " find " + node + " at=" + v.at("t" + n + "_end"));
    };
    for (size_t i = 0; i < nodes.size(); ++i) {
      const std::string s = "_" + n + "_s" + std::to_string(i + 1);
      if (!load.pi) measure("", s, "v(" + nodes[i] + ")");
      if (load.transfer()) measure("played_", s, "v(" + ports[i] + ")");
    }
    std::string text;
    for (size_t i = 0; i < lines.size(); ++i) text += (i ? "\n" : "") + lines[i];
    v["sink_measures_" + n] = text;
  }
  return spice::fill(deck_template, v, "audit_tree.sp");
}

std::vector<std::string> tree_figures(const rc::Tree& tree, const DeckLoad& load) {
  std::vector<std::string> out = {"delay_1", "transition_1", "before_1", "after_1", "delay_2", "transition_2", "before_2", "after_2"};
  const size_t sinks = tree.sinks().size();
  std::vector<std::string> kinds;
  for (const std::string prefix : {"", "played_"}) {
    if ((prefix.empty() && load.pi) || (!prefix.empty() && !load.transfer())) continue;
    for (const char* what : {"delay", "slew", "before", "after"})
      if (load.slews || std::string(what) != "slew") kinds.push_back(prefix + what);
  }
  for (int k = 1; k <= 2; ++k)
    for (size_t i = 1; i <= sinks; ++i)
      for (const auto& what : kinds) out.push_back(what + "_" + std::to_string(k) + "_s" + std::to_string(i));
  return out;
}

TreeResult tree_result(const std::map<std::string, double>& figures, const chr::ArcPlan& plan, const chr::Thresholds& th,
                       const rc::Tree& tree, const DeckLoad& load) {
  const chr::ArcResult driver = chr::arc_result(figures, plan, th);
  const auto get = [&](const std::string& name) {
    const auto it = figures.find(name);
    if (it == figures.end()) throw RunError(plan.cell + " " + plan.arc + " " + tree.name + ": no figure " + name);
    return it->second;
  };

  // Check each sink and port
  TreeResult r;
  r.points = driver.points;
  const auto sinks = tree.sinks();
  for (int k = 0; k < 2; ++k) {
    TreeEvent& e = r.events[k];
    e.edge = plan.events[k].edge;
    e.driver_ps = driver.delay_ps[k];
    e.driver_slew_ps = driver.transition_ps[k];
    const bool rise = e.edge == "rise";
    const double start = rise ? 0 : th.vdd, end = rise ? th.vdd : 0;
    for (size_t i = 0; i < sinks.size(); ++i) {
      const std::string s = "_" + std::to_string(k + 1) + "_s" + std::to_string(i + 1);
      const auto read = [&](const std::string& prefix, const std::string& what, std::vector<double>& arrivals, std::vector<double>& slews) {
        std::ostringstream where;
        where << plan.cell << " " << plan.arc << " " << plan.side_state << " slew " << plan.slew_ps << " ps, tree " << tree.name << " " << what
              << " " << tree.nodes[sinks[i]].name << ", event " << k + 1 << ": ";
        const double before = get(prefix + "before" + s), after = get(prefix + "after" + s), delay_ps = get(prefix + "delay" + s) * 1e12;
        if (std::abs(before - start) > 0.02 * th.vdd)
          throw RunError(where.str() + "the " + what + " was at " + format_number(before) + " V before the edge, not settled at its rail");
        if (std::abs(after - end) > 0.02 * th.vdd)
          throw RunError(where.str() + "the " + what + " had not settled (" + format_number(after) + " V)");
        if (!(delay_ps > 0)) throw RunError(where.str() + "arrival not positive");
        arrivals.push_back(delay_ps);
        if (!load.slews) return;
        const double slew_ps = get(prefix + "slew" + s) * 1e12 * th.slew_derate;
        if (!(slew_ps > 0)) throw RunError(where.str() + "slew not positive");
        slews.push_back(slew_ps);
      };
      if (!load.pi) read("", "sink", e.sink_ps, e.sink_slew_ps);
      if (load.transfer()) read("played_", "model port of sink", e.played_ps, e.played_slew_ps);
    }
  }
  return r;
}

}  // namespace tla::study
