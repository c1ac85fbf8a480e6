#pragma once
// P2: the views OpenSTA reads for one cell driving one tree, and the arrivals it reports
#include <map>
#include <string>
#include <vector>

#include "char/catalogue.hpp"
#include "rc/tree.hpp"

namespace tla::study {

// The OpenSTA calculators of the study, P2 first.
extern const std::vector<std::string> kCalculators;

// The instance and its driver pin as SPEF names it (u1:QN) and as OpenSTA names it (u1/QN).
std::string spef_driver(const std::string& out_pin);
std::string sta_driver(const std::string& out_pin);

// The tree with *I u1:<out_pin> in place of the driver port; *CAP and *RES are the tree's own.
std::string cell_spef(const rc::Tree& tree, const std::string& out_pin);

// Module TREE with one input port per cell input, one output port per sink, the cell as u1 and its output on a
// wire named as the *D_NET. A sink named like a cell input is refused.
std::string cell_verilog(const rc::Tree& tree, const chr::Cell& cell, const std::string& out_pin);

// The clock pin the session defines its clock on: the arc's related pin if it is a clock, else the cell's own.
std::string clock_pin(const chr::Cell& cell, const chr::Arc& arc);

// How a session launches the arc's related pin. A clock pin moves at the clock's own edge (^ at 0 ps, v at
// 5000 ps). A latch's data pin moves 1000 ps after the edge that opens the latch, by set_input_delay, so that the
// opening edge's own arrival at Q (about 50 ps after it) stays under the data's and cannot stand in for it.
struct Launch {
  char clock_edge = '^';  // the clock edge that OpenSTA labels the arrivals with
  double delay_ps = 0;    // the related pin's move after that edge
};
Launch launch(const chr::Cell& cell, const chr::Arc& arc, bool related_rise);

// What sta/audit_tree.tcl reads from its environment.
struct StaSession {
  std::string liberty, verilog, spef, top, calculator, clock, related, driver;
  double slew_ps = 0;
  Launch data;  // the related pin's launch when it is not the clock
  std::vector<std::string> sinks;
  std::vector<double> pin_loads_ff;
  std::map<std::string, std::string> environment() const;
};

// Runs sta/audit_tree.tcl (script) for one session in folder, its output to folder/log_name, and returns the
// log. sta missing from PATH or a non-zero exit is a RunError.
std::string run_sta_session(const StaSession& session, const std::string& script, const std::string& folder, const std::string& log_name);

// The arrival of each output edge at one pin, by the clock edge (^ or v) that launched it, in ps after that edge.
struct PinArrival {
  std::map<char, double> rise, fall;
  double at(const std::string& edge, char clock_edge, const std::string& where) const;
};

struct StaReport {
  double wire_ff = 0, total_ff = 0;
  std::map<std::string, PinArrival> arrivals;
};

// Reads the log of one session. A Warning or Error line, a missing or garbled net report or arrival, a pin
// with no arrival for an edge and a log that stops before tla_done are InputErrors naming the log.
StaReport read_sta_log(const std::string& text, const std::string& log_name, const std::vector<std::string>& pins);

// Whether OpenSTA's printed sum of `values` capacitances can be the exact sum. OpenSTA holds capacitance in
// single precision: each value is rounded when it is read and again when it is scaled to farads, and each of
// the values - 1 additions rounds once, so its sum is within (values + 1) * 2^-24 of the exact one, relative;
// one more 2^-24 covers the conversion back for the report. report_net prints kStaCapDigits decimals, and half
// of the last place is allowed beside that.
constexpr int kStaCapDigits = 9;
bool float_sum_near(double reported, double exact, size_t values);

// The OpenSTA load of the net must be the tree's: the wire capacitance (the *CAP values) and C_total (those and
// the sink pins' set_load values) each within float_sum_near.
void check_sta_load(const StaReport& report, const rc::Tree& tree, const std::string& where);

}  // namespace tla::study
