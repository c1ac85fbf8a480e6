// Stimulus plans of the arc decks
#include "char/arcs.hpp"

#include <cmath>
#include <sstream>

#include "char/logic.hpp"
#include "spice/deck.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

namespace tla::chr {

namespace {

// Time the write and edges
constexpr double kEdgePs = 10;
constexpr double kWriteAtPs = 20;
constexpr double kWriteHoldPs = 200;
constexpr double kSetupPs = 100;  // the capture pin moves this long before a measured edge
constexpr double kStartPs = 400;  // the first measured edge
constexpr double kWrittenByPs = kStartPs - kSetupPs;
// Run 50 ps past the last event and off the print grid, because a last step onto tstop can stall ngspice.
constexpr double kTailPs = 50.37;

std::string ps(double t) { return format_number(t) + "p"; }

std::string pwl(const Waveform& w) {
  std::ostringstream o;
  o << "PWL(";
  for (size_t i = 0; i < w.points.size(); ++i) o << (i ? " " : "") << ps(w.points[i].first) << " " << format_number(w.points[i].second);
  o << ")";
  return o.str();
}

// Add a straight edge
void edge(Waveform& w, double t_ps, double ramp_ps, double to) {
  const double from = w.points.back().second;
  w.hold(t_ps, from);
  w.hold(t_ps + ramp_ps, to);
}

std::map<std::string, bool> with(std::map<std::string, bool> values, const std::string& name, bool v) {
  values[name] = v;
  return values;
}

// Take what the write stores
bool written_state(const Cell& cell, const std::map<std::string, bool>& inputs) {
  return evaluate(cell.group == "ff" ? cell.next_state : cell.data_in, inputs);
}

std::map<std::string, bool> with_state(const Cell& cell, std::map<std::string, bool> values, bool iq) {
  values[cell.state.at(0)] = iq;
  if (cell.state.size() > 1) values[cell.state.at(1)] = !iq;
  return values;
}

bool output_of(const Cell& cell, const std::string& out, const std::map<std::string, bool>& inputs, bool iq) {
  const Pin& pin = cell.pin(out);
  return evaluate(pin.function.empty() ? pin.state_function : pin.function, with_state(cell, inputs, iq));
}

std::map<std::string, double> storage_levels(const Cell& cell, const std::map<std::string, bool>& inputs, bool iq, double vdd) {
  const auto state = with_state(cell, inputs, iq);
  std::map<std::string, double> out;
  for (const auto& s : cell.storage) out[s.node] = evaluate(s.level, state) ? vdd : 0.0;
  return out;
}

// The active edge captures the capture pin, or opens the latch on it.
struct ClockedSetup {
  std::string clock;
  bool active_rise = true;
  std::string capture;
  std::map<std::string, bool> fixed;
  bool capture_rise_value = false;
};

ClockedSetup clocked_setup(const Cell& cell, const Arc& arc, const SideState& side) {
  if (cell.group != "ff" && cell.group != "latch")
    throw InputError(cell.name, 0, "arc " + arc.key() + ": clock arcs of group " + cell.group + " are not built");
  if (arc.timing_type != "rising_edge" && arc.timing_type != "falling_edge")
    throw InputError(cell.name, 0, "arc " + arc.key() + ": timing_type " + arc.timing_type + " is not a clock arc");
  ClockedSetup s;
  s.clock = arc.related_pin;
  s.active_rise = arc.timing_type == "rising_edge";
  const std::string& trigger = cell.group == "ff" ? cell.clocked_on : cell.enable;
  if (evaluate(trigger, {{s.clock, true}}) != s.active_rise)
    throw InputError(cell.name, 0, "arc " + arc.key() + " disagrees with " + (cell.group == "ff" ? "clocked_on " : "enable ") + trigger);
  for (const auto& input : cell.inputs()) {
    if (input == s.clock) continue;
    const auto it = side.pins.find(input);
    if (it == side.pins.end()) throw InputError(cell.name, 0, "side state " + side.name + " leaves input " + input + " unset");
    if (it->second == "capture") {
      if (!s.capture.empty()) throw InputError(cell.name, 0, "side state " + side.name + " has two capture pins");
      s.capture = input;
    } else {
      s.fixed[input] = it->second == "1";
    }
  }
  if (s.capture.empty()) throw InputError(cell.name, 0, "side state " + side.name + " has no capture pin");
  const auto low = with(s.fixed, s.capture, false), high = with(s.fixed, s.capture, true);
  const bool out0 = output_of(cell, arc.pin, low, written_state(cell, low));
  const bool out1 = output_of(cell, arc.pin, high, written_state(cell, high));
  if (out0 == out1) throw InputError(cell.name, 0, "side state " + side.name + " cannot move " + arc.pin + " with " + s.capture);
  s.capture_rise_value = out1;
  return s;
}

// A held clock pin starts at its other level and moves at the write.
struct CombinationalSetup {
  std::string related;
  std::map<std::string, bool> held;
  std::string write_pin;
  bool related_start = false;
  bool state_start = false;
};

// Take the latch's state
bool state_at(const Cell& cell, const std::map<std::string, bool>& values, bool kept) {
  return evaluate(cell.enable, values) ? evaluate(cell.data_in, values) : kept;
}

CombinationalSetup combinational_setup(const Cell& cell, const Arc& arc, const SideState& side) {
  if (cell.group != "latch" && cell.group != "clock_gating")
    throw InputError(cell.name, 0, "arc " + arc.key() + ": combinational arcs of group " + cell.group + " are not built");
  CombinationalSetup s;
  s.related = arc.related_pin;
  for (const auto& input : cell.inputs()) {
    if (input == s.related) continue;
    const auto it = side.pins.find(input);
    if (it == side.pins.end()) throw InputError(cell.name, 0, "side state " + side.name + " leaves input " + input + " unset");
    if (it->second == "capture") throw InputError(cell.name, 0, "side state " + side.name + " of a combinational arc captures " + input);
    s.held[input] = it->second == "1";
    if (cell.pin(input).clock) {
      if (!s.write_pin.empty()) throw InputError(cell.name, 0, "side state " + side.name + " holds two clock pins");
      s.write_pin = input;
    }
  }

  // Find the related pin's start
  bool found = false;
  for (const bool start : {false, true}) {
    const auto before = with(s.held, s.related, start), after = with(s.held, s.related, !start);
    if (!evaluate(cell.enable, before)) continue;
    const bool state_start = evaluate(cell.data_in, before);
    const bool state_after = state_at(cell, after, state_start);
    const bool state_back = state_at(cell, before, state_after);
    if (output_of(cell, arc.pin, before, state_start) || !output_of(cell, arc.pin, after, state_after) ||
        output_of(cell, arc.pin, before, state_back))
      continue;
    s.related_start = start;
    s.state_start = state_start;
    found = true;
  }
  if (!found) throw InputError(cell.name, 0, "side state " + side.name + " cannot move " + arc.pin + " with " + s.related);
  const bool positive = !s.related_start;
  if ((arc.timing_sense == "positive_unate") != positive || (arc.timing_sense == "negative_unate") != !positive)
    throw InputError(cell.name, 0, "arc " + arc.key() + " in side state " + side.name + " is not " + arc.timing_sense);
  return s;
}

ArcPlan plan_of(const Cell& cell, const Arc& arc, const SideState& side, double slew_ps, double load_ff) {
  ArcPlan p;
  p.cell = cell.name;
  p.arc = arc.key();
  p.side_state = side.name;
  p.slew_ps = slew_ps;
  p.load_ff = load_ff;
  return p;
}

ArcPlan plan_clocked(const Cell& cell, const Arc& arc, const SideState& side, const Thresholds& th, double slew_ps, double load_ff,
                     double settle_scale) {
  const ClockedSetup s = clocked_setup(cell, arc, side);
  ArcPlan p = plan_of(cell, arc, side, slew_ps, load_ff);
  const double v = th.vdd;
  const double ramp = th.ramp_ps(slew_ps, s.active_rise);
  const double settle = settle_ps(load_ff) * settle_scale;
  const bool first = !s.capture_rise_value;
  const bool second = s.capture_rise_value;

  // Write, then pulse twice
  Waveform& clock = p.inputs[s.clock];
  const double idle = s.active_rise ? 0 : v, active = v - idle;
  clock.hold(0, idle);
  edge(clock, kWriteAtPs, kEdgePs, active);
  edge(clock, kWriteAtPs + kWriteHoldPs, kEdgePs, idle);
  p.events[0].t_ps = kStartPs;
  edge(clock, kStartPs, ramp, active);
  const double back = kStartPs + ramp + settle;
  p.events[0].end_ps = back;
  edge(clock, back, kEdgePs, idle);
  p.events[1].t_ps = back + 3 * kSetupPs;
  edge(clock, p.events[1].t_ps, ramp, active);
  p.events[1].end_ps = p.events[1].t_ps + ramp + settle;
  p.tstop_ps = p.events[1].end_ps + kTailPs;

  // Move the capture pin while a latch is closed, so that only the opening edge moves the output.
  Waveform& capture = p.inputs[s.capture];
  capture.hold(0, first ? v : 0);
  edge(capture, kStartPs - kSetupPs, kEdgePs, second ? v : 0);
  edge(capture, back + kSetupPs, kEdgePs, first ? v : 0);
  for (const auto& [pin, level] : s.fixed) p.inputs[pin].hold(0, level ? v : 0);

  // Name events and start state
  for (int k = 0; k < 2; ++k) p.events[k].related_rise = s.active_rise;
  p.events[0].edge = "rise";
  p.events[1].edge = "fall";
  const auto start_inputs = with(s.fixed, s.capture, first);
  p.initial = storage_levels(cell, start_inputs, written_state(cell, start_inputs), v);
  return p;
}

// Move the related pin long after the write, so that the write's edge never sets a delay.
ArcPlan plan_combinational(const Cell& cell, const Arc& arc, const SideState& side, const Thresholds& th, double slew_ps, double load_ff,
                           double settle_scale) {
  const CombinationalSetup s = combinational_setup(cell, arc, side);
  ArcPlan p = plan_of(cell, arc, side, slew_ps, load_ff);
  const double v = th.vdd;
  const double settle = settle_ps(load_ff) * settle_scale;

  // Hold the side state
  for (const auto& [pin, level] : s.held) {
    Waveform& w = p.inputs[pin];
    if (pin == s.write_pin) {
      w.hold(0, level ? 0 : v);
      edge(w, kWriteAtPs, kEdgePs, level ? v : 0);
    } else {
      w.hold(0, level ? v : 0);
    }
  }

  // Move related pin and back
  Waveform& related = p.inputs[s.related];
  related.hold(0, s.related_start ? v : 0);
  p.events[0].related_rise = !s.related_start;
  p.events[1].related_rise = s.related_start;
  p.events[0].t_ps = kStartPs;
  const double ramp_1 = th.ramp_ps(slew_ps, p.events[0].related_rise);
  edge(related, p.events[0].t_ps, ramp_1, s.related_start ? 0 : v);
  p.events[0].end_ps = p.events[0].t_ps + ramp_1 + settle;
  p.events[1].t_ps = p.events[0].end_ps;
  const double ramp_2 = th.ramp_ps(slew_ps, p.events[1].related_rise);
  edge(related, p.events[1].t_ps, ramp_2, s.related_start ? v : 0);
  p.events[1].end_ps = p.events[1].t_ps + ramp_2 + settle;
  p.tstop_ps = p.events[1].end_ps + kTailPs;

  // Name events and start state
  p.events[0].edge = "rise";
  p.events[1].edge = "fall";
  p.initial = storage_levels(cell, with(s.held, s.related, s.related_start), s.state_start, v);
  return p;
}

// Cut a waveform at t_ps
Waveform until(const Waveform& w, double t_ps) {
  Waveform out;
  for (const auto& point : w.points)
    if (point.first < t_ps) out.points.push_back(point);
  return out;
}

}  // namespace

double Thresholds::ramp_ps(double slew_ps, bool rise) const {
  const double span = rise ? slew_upper_rise_pct - slew_lower_rise_pct : slew_upper_fall_pct - slew_lower_fall_pct;
  if (!(span > 0) || !(slew_derate > 0)) throw InputError("header", 0, "slew thresholds or derate make no ramp");
  return slew_ps / slew_derate / (span / 100);
}

Thresholds thresholds_of(const ShippedHeader& h) {
  Thresholds t;
  t.vdd = h.number("nom_voltage");
  t.temp = h.number("nom_temperature");
  t.input_rise_pct = h.number("input_threshold_pct_rise");
  t.input_fall_pct = h.number("input_threshold_pct_fall");
  t.output_rise_pct = h.number("output_threshold_pct_rise");
  t.output_fall_pct = h.number("output_threshold_pct_fall");
  t.slew_lower_rise_pct = h.number("slew_lower_threshold_pct_rise");
  t.slew_upper_rise_pct = h.number("slew_upper_threshold_pct_rise");
  t.slew_lower_fall_pct = h.number("slew_lower_threshold_pct_fall");
  t.slew_upper_fall_pct = h.number("slew_upper_threshold_pct_fall");
  t.slew_derate = h.number("slew_derate_from_library");
  return t;
}

double settle_ps(double load_ff) { return 200 + 12 * load_ff; }

double written_by_ps() { return kWrittenByPs; }

std::string slew_name(double slew_ps) { return "s" + format_number(slew_ps); }

ArcPlan plan_arc(const Cell& cell, const Arc& arc, const SideState& side, const Thresholds& th, double slew_ps, double load_ff,
                 double settle_scale) {
  if (!(slew_ps > 0) || !std::isfinite(slew_ps) || !(load_ff >= 0) || !std::isfinite(load_ff))
    throw InputError(cell.name + " " + arc.key(), 0, "slew " + format_number(slew_ps) + " ps, load " + format_number(load_ff) +
                                                        " fF: a slew must be over 0 and a load at least 0");
  if (!(settle_scale >= 1) || !std::isfinite(settle_scale))
    throw InputError(cell.name + " " + arc.key(), 0, "settling scale " + format_number(settle_scale) + ": it must be at least 1");
  if (arc.timing_type == "combinational") return plan_combinational(cell, arc, side, th, slew_ps, load_ff, settle_scale);
  return plan_clocked(cell, arc, side, th, slew_ps, load_ff, settle_scale);
}

namespace {

// Name the ports' nodes
std::string port_nodes(const Cell& cell) {
  std::string ports;
  for (const auto& port : cell.ports) ports += (ports.empty() ? "" : " ") + std::string(port == "VDD" ? "vdd" : port == "VSS" ? "0" : port);
  return ports;
}

}  // namespace

std::string instance_line(const Cell& cell) { return "Xdut " + port_nodes(cell) + " " + cell.name; }

namespace {

std::string sources_text(const std::map<std::string, Waveform>& inputs, const std::string& driven_name = "") {
  std::ostringstream o;
  for (const auto& [pin, w] : inputs) {
    const std::string name = pin == driven_name ? "Vpin" : "V" + pin;
    if (w.points.size() == 1) o << name << " " << pin << " 0 " << format_number(w.points[0].second) << "\n";
    else o << name << " " << pin << " 0 " << pwl(w) << "\n";
  }
  std::string s = o.str();
  if (!s.empty()) s.pop_back();
  return s;
}

std::string initial_text(const std::map<std::string, double>& initial) {
  if (initial.empty()) return "* no storage node named: the clocked write alone sets the state";
  std::ostringstream o;
  o << ".ic";
  for (const auto& [node, v] : initial) o << " v(xdut." << node << ")=" << format_number(v);
  return o.str();
}

}  // namespace

std::string arc_deck(const std::string& deck_template, const ArcPlan& p, const Cell& cell, const Thresholds& th,
                     const std::string& models, const std::string& netlist, double tmax_ps) {
  return spice::fill(deck_template, arc_values(p, cell, th, models, netlist, tmax_ps), "arc_delay.sp");
}

spice::Values arc_values(const ArcPlan& p, const Cell& cell, const Thresholds& th, const std::string& models,
                         const std::string& netlist, double tmax_ps) {
  spice::Values v;
  v["models"] = models;
  v["netlist"] = netlist;
  v["temp"] = format_number(th.temp);
  v["vdd"] = format_number(th.vdd);
  v["sources"] = sources_text(p.inputs);
  v["ports"] = port_nodes(cell);
  v["cell"] = cell.name;
  const std::string out = p.arc.substr(p.arc.find('-') + 1);
  const std::string related = p.arc.substr(0, p.arc.find('-'));
  v["out"] = out;
  v["related"] = related;
  v["load_ff"] = format_number(p.load_ff);
  v["initial"] = initial_text(p.initial);
  v["tstep"] = "1p";
  v["tstop"] = ps(p.tstop_ps);
  v["tmax"] = ps(tmax_ps);

  // Fill each event
  for (int k = 0; k < 2; ++k) {
    const Event& e = p.events[k];
    const std::string n = std::to_string(k + 1);
    const bool rise = e.edge == "rise";
    v["edge_" + n] = e.edge;
    v["t" + n] = ps(e.t_ps);
    v["t" + n + "_end"] = ps(e.end_ps);
    v["dir_in_" + n] = e.related_rise ? "rise" : "fall";
    v["dir_" + n] = rise ? "rise" : "fall";
    v["v_in_" + n] = format_number(th.vdd * (e.related_rise ? th.input_rise_pct : th.input_fall_pct) / 100);
    v["v_out_" + n] = format_number(th.vdd * (rise ? th.output_rise_pct : th.output_fall_pct) / 100);
    v["v_slew_from_" + n] = format_number(th.vdd * (rise ? th.slew_lower_rise_pct : th.slew_upper_fall_pct) / 100);
    v["v_slew_to_" + n] = format_number(th.vdd * (rise ? th.slew_upper_rise_pct : th.slew_lower_fall_pct) / 100);
  }
  return v;
}

PinCapPlan plan_pin_cap(const Cell& cell, const std::string& pin, const Thresholds& th, double slew_ps) {
  if (cell.arcs.empty()) throw InputError(cell.name, 0, "no arc to take a held state from");
  if (cell.pin(pin).direction != "input") throw InputError(cell.name, 0, pin + " is not an input");
  const Arc& arc = cell.arcs.front();
  const ArcPlan written = plan_arc(cell, arc, arc.side_states.front(), th, slew_ps, 0);
  PinCapPlan p;
  p.cell = cell.name;
  p.pin = pin;
  const double v = th.vdd;

  // Keep the arc plan's write
  for (const auto& [name, w] : written.inputs) p.inputs[name] = until(w, kWrittenByPs);
  p.initial = written.initial;

  // Ramp the pin twice
  Waveform& w = p.inputs[pin];
  const bool starts_high = w.points.back().second > v / 2;
  const double ramp_up = th.ramp_ps(slew_ps, true), ramp_down = th.ramp_ps(slew_ps, false);
  const double window = settle_ps(0) + 100;
  const double first = kStartPs, second = kStartPs + std::max(ramp_up, ramp_down) + window;
  edge(w, first, starts_high ? ramp_down : ramp_up, starts_high ? 0 : v);
  edge(w, second, starts_high ? ramp_up : ramp_down, starts_high ? v : 0);
  if (starts_high) {
    p.fall_from_ps = first, p.fall_to_ps = second - 1;
    p.rise_from_ps = second, p.rise_to_ps = second + ramp_up + window;
  } else {
    p.rise_from_ps = first, p.rise_to_ps = second - 1;
    p.fall_from_ps = second, p.fall_to_ps = second + ramp_down + window;
  }
  p.tstop_ps = second + std::max(ramp_up, ramp_down) + window + kTailPs;
  return p;
}

std::string pin_cap_deck(const std::string& deck_template, const PinCapPlan& p, const Thresholds& th, const std::string& models,
                         const std::string& netlist, const std::string& instance, double tmax_ps) {
  spice::Values v;
  v["models"] = models;
  v["netlist"] = netlist;
  v["temp"] = format_number(th.temp);
  v["vdd"] = format_number(th.vdd);
  v["sources"] = sources_text(p.inputs, p.pin);
  v["instance"] = instance;
  v["initial"] = initial_text(p.initial);
  v["tstep"] = "1p";
  v["tstop"] = ps(p.tstop_ps);
  v["tmax"] = ps(tmax_ps);
  v["t_rise"] = ps(p.rise_from_ps);
  v["t_rise_end"] = ps(p.rise_to_ps);
  v["t_fall"] = ps(p.fall_from_ps);
  v["t_fall_end"] = ps(p.fall_to_ps);
  return spice::fill(deck_template, v, "pin_cap.sp");
}

ArcResult arc_result(const std::map<std::string, double>& figures, const ArcPlan& p, const Thresholds& th) {
  const auto get = [&](const std::string& name) {
    const auto it = figures.find(name);
    if (it == figures.end()) throw RunError(p.cell + " " + p.arc + ": no figure " + name);
    return it->second;
  };
  ArcResult r;
  r.points = static_cast<long>(get("points"));
  for (int k = 0; k < 2; ++k) {
    const std::string n = std::to_string(k + 1);
    const bool rise = p.events[k].edge == "rise";
    r.delay_ps[k] = get("delay_" + n) * 1e12;
    r.transition_ps[k] = get("transition_" + n) * 1e12 * th.slew_derate;
    r.before_v[k] = get("before_" + n);
    r.after_v[k] = get("after_" + n);

    // Check the output's levels
    const double start = rise ? 0 : th.vdd, end = rise ? th.vdd : 0;
    std::ostringstream where;
    where << p.cell << " " << p.arc << " " << p.side_state << " slew " << p.slew_ps << " ps load " << p.load_ff << " fF event " << n << ": ";
    if (std::abs(r.before_v[k] - start) > 0.1 * th.vdd)
      throw RunError(where.str() + "the output was at " + format_number(r.before_v[k]) + " V before the edge, not at the set state");
    if (std::abs(r.after_v[k] - end) > 0.02 * th.vdd)
      throw RetryError(where.str() + "the output had not settled (" + format_number(r.after_v[k]) + " V)");
    if (!(r.delay_ps[k] > 0) || !(r.transition_ps[k] > 0)) throw RunError(where.str() + "delay or transition not positive");
  }
  return r;
}

std::string table_edge(const std::string&, const std::string& planned_edge) { return planned_edge; }

}  // namespace tla::chr
