// Stimulus plans of the arc decks
#pragma once
#include <map>
#include <string>
#include <vector>

#include "char/catalogue.hpp"
#include "char/kit.hpp"
#include "spice/deck.hpp"

namespace tla::chr {

struct Thresholds {
  double vdd = 0;
  double temp = 0;
  double input_rise_pct = 50, input_fall_pct = 50, output_rise_pct = 50, output_fall_pct = 50;
  double slew_lower_rise_pct = 10, slew_upper_rise_pct = 90, slew_lower_fall_pct = 10, slew_upper_fall_pct = 90;
  double slew_derate = 1;

  // Convert a slew to ramp
  double ramp_ps(double slew_ps, bool rise) const;
};

Thresholds thresholds_of(const ShippedHeader& header);

struct Waveform {
  std::vector<std::pair<double, double>> points;
  void hold(double t_ps, double level) { points.emplace_back(t_ps, level); }
};

struct Event {
  double t_ps = 0, end_ps = 0;
  bool related_rise = true;
  std::string edge;
};

struct ArcPlan {
  std::string cell, arc, side_state;
  double slew_ps = 0, load_ff = 0;
  std::map<std::string, Waveform> inputs;
  std::map<std::string, double> initial;
  Event events[2];
  double tstop_ps = 0;
};

// Allow for the slowest transition
double settle_ps(double load_ff);

// A clock arc writes the state, moves the capture pin while the cell is closed and makes two measured edges. A
// combinational arc holds the side state and moves the related pin long after the write, and back. The storage
// nodes start at the written state. Each edge is held for settle_ps(load_ff) times settle_scale.
ArcPlan plan_arc(const Cell& cell, const Arc& arc, const SideState& side, const Thresholds& th, double slew_ps, double load_ff,
                 double settle_scale = 1);

std::string arc_deck(const std::string& deck_template, const ArcPlan& plan, const Cell& cell, const Thresholds& th,
                     const std::string& models, const std::string& netlist, double tmax_ps);

// No input is in a ramp at this time, and every plan's write is over.
double written_by_ps();

// Name a slew's run folder
std::string slew_name(double slew_ps);

// Fill a deck without load
spice::Values arc_values(const ArcPlan& plan, const Cell& cell, const Thresholds& th, const std::string& models,
                         const std::string& netlist, double tmax_ps);

// The cell is held in the state that its first arc's plan writes, and the pin ramped away from its level and back.
struct PinCapPlan {
  std::string cell, pin;
  std::map<std::string, Waveform> inputs;
  std::map<std::string, double> initial;
  double rise_from_ps = 0, rise_to_ps = 0, fall_from_ps = 0, fall_to_ps = 0, tstop_ps = 0;
};

PinCapPlan plan_pin_cap(const Cell& cell, const std::string& pin, const Thresholds& th, double slew_ps);

// Instance the cell or fixture
std::string pin_cap_deck(const std::string& deck_template, const PinCapPlan& plan, const Thresholds& th,
                         const std::string& models, const std::string& netlist, const std::string& instance, double tmax_ps);

std::string instance_line(const Cell& cell);

struct ArcResult {
  double delay_ps[2] = {0, 0}, transition_ps[2] = {0, 0};
  double before_v[2] = {0, 0}, after_v[2] = {0, 0};
  long points = 0;
};

// The output must start each event within 10% of vdd of the other rail and end within 2% of the new one.
ArcResult arc_result(const std::map<std::string, double>& figures, const ArcPlan& plan, const Thresholds& th);

// File events by planned edge
std::string table_edge(const std::string& arc, const std::string& planned_edge);

}  // namespace tla::chr
