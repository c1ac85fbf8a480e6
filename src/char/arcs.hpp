#pragma once
// Stimulus plans for the characterisation decks: which edges a deck makes, when, and what it measures.
#include <map>
#include <string>
#include <vector>

#include "char/catalogue.hpp"
#include "char/kit.hpp"
#include "spice/deck.hpp"

namespace tla::chr {

// The measurement conditions of the library header, in volts and percent.
struct Thresholds {
  double vdd = 0;
  double temp = 0;
  double input_rise_pct = 50, input_fall_pct = 50, output_rise_pct = 50, output_fall_pct = 50;
  double slew_lower_rise_pct = 10, slew_upper_rise_pct = 90, slew_lower_fall_pct = 10, slew_upper_fall_pct = 90;
  double slew_derate = 1;

  // Full 0-100% time of a straight ramp whose table transition (thresholds and derate) is slew_ps.
  double ramp_ps(double slew_ps, bool rise) const;
};

Thresholds thresholds_of(const ShippedHeader& header);

struct Waveform {
  std::vector<std::pair<double, double>> points;  // ps, V
  void hold(double t_ps, double level) { points.emplace_back(t_ps, level); }
};

// One measured event of an arc deck: the related pin's edge at t and the output edge it makes.
struct Event {
  double t_ps = 0, end_ps = 0;
  bool related_rise = true;
  std::string edge;  // rise | fall of the output
};

struct ArcPlan {
  std::string cell, arc, side_state;
  double slew_ps = 0, load_ff = 0;
  std::map<std::string, Waveform> inputs;
  std::map<std::string, double> initial;  // storage node -> V
  Event events[2];
  double tstop_ps = 0;
};

// The output's settling allowance after an input ramp, by load: long enough for the slowest table transition.
double settle_ps(double load_ff);

// A clock arc of a flip-flop or a latch (rising_edge or falling_edge): a clocked write of the state that precedes
// the first event, the capture pin moved while the cell is closed, the measured edge (output edge 1), then the
// other value captured by a second measured edge. A combinational arc of a latch or a clock gate: the side state
// held (a held clock pin opens the latch at the write), the related pin moved long after the write (output edge
// 1) and back. The storage nodes start at the written state. A side state that cannot make both output edges,
// or an arc of the wrong sense, is an InputError.
ArcPlan plan_arc(const Cell& cell, const Arc& arc, const SideState& side, const Thresholds& th, double slew_ps, double load_ff);

std::string arc_deck(const std::string& deck_template, const ArcPlan& plan, const Cell& cell, const Thresholds& th,
                     const std::string& models, const std::string& netlist, double tmax_ps);

// Every plan's write is over by this time, and no input is in a ramp at it.
double written_by_ps();

// The run folder name of an input slew: s80 for 80 ps.
std::string slew_name(double slew_ps);

// The values arc_deck fills its template with, for a deck that adds its own load (tla audit's tree).
spice::Values arc_values(const ArcPlan& plan, const Cell& cell, const Thresholds& th, const std::string& models,
                         const std::string& netlist, double tmax_ps);

// Pin capacitance of one input: the cell held in the state that the plan of the first arc's first side state
// writes, the pin ramped away from its level and back.
struct PinCapPlan {
  std::string cell, pin;
  std::map<std::string, Waveform> inputs;
  std::map<std::string, double> initial;
  double rise_from_ps = 0, rise_to_ps = 0, fall_from_ps = 0, fall_to_ps = 0, tstop_ps = 0;
};

PinCapPlan plan_pin_cap(const Cell& cell, const std::string& pin, const Thresholds& th, double slew_ps);

// instance: the cell's X line, or a fixture in its place (a test puts a plain capacitor on the pin).
std::string pin_cap_deck(const std::string& deck_template, const PinCapPlan& plan, const Thresholds& th,
                         const std::string& models, const std::string& netlist, const std::string& instance, double tmax_ps);

std::string instance_line(const Cell& cell);

// What one arc run measured, in ps, with the output levels around each event.
struct ArcResult {
  double delay_ps[2] = {0, 0}, transition_ps[2] = {0, 0};
  double before_v[2] = {0, 0}, after_v[2] = {0, 0};
  long points = 0;
};

// Reads the named figures of an arc run and checks the events: the output must start each event within 10% of
// vdd of the other rail and end within 2% of the new one, and the delay and transition must be positive.
ArcResult arc_result(const std::map<std::string, double>& figures, const ArcPlan& plan, const Thresholds& th);

// Which table an event's figures go to: the output edge the plan gave it.
std::string table_edge(const std::string& arc, const std::string& planned_edge);

}  // namespace tla::chr
