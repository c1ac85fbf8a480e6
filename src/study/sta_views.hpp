// P2, the views OpenSTA reads
#pragma once
#include <map>
#include <string>
#include <vector>

#include "char/catalogue.hpp"
#include "rc/tree.hpp"

namespace tla::study {

// List the calculators, P2 first
extern const std::vector<std::string> kCalculators;

// Name the driver u1:QN, u1/QN
std::string spef_driver(const std::string& out_pin);
std::string sta_driver(const std::string& out_pin);

// Write a cell's views
std::string cell_spef(const rc::Tree& tree, const std::string& out_pin);
std::string cell_verilog(const rc::Tree& tree, const chr::Cell& cell, const std::string& out_pin);

// Pick the clock pin
std::string clock_pin(const chr::Cell& cell, const chr::Arc& arc);

// A clock pin moves at the clock's own edge, ^ at 0 ps and v at 5000 ps. A latch's data pin moves 1000 ps after the
// edge that opens the latch, by set_input_delay, so that the opening edge's own arrival at Q (about 50 ps after it)
// stays under the data's and cannot stand in for it.
struct Launch {
  char clock_edge = '^';
  double delay_ps = 0;
};
Launch launch(const chr::Cell& cell, const chr::Arc& arc, bool related_rise);

// Pass the session to sta/audit_tree.tcl
struct StaSession {
  std::string liberty, verilog, spef, top, calculator, clock, related, driver;
  double slew_ps = 0;
  Launch data;
  std::vector<std::string> sinks;
  std::vector<double> pin_loads_ff;
  std::map<std::string, std::string> environment() const;
};

// Run one session
std::string run_sta_session(const StaSession& session, const std::string& script, const std::string& folder, const std::string& log_name);

// Each edge's arrival is kept by the clock edge that launched it, in ps after that edge.
struct PinArrival {
  std::map<char, double> rise, fall;
  double at(const std::string& edge, char clock_edge, const std::string& where) const;
};

struct StaReport {
  double wire_ff = 0, total_ff = 0;
  std::map<std::string, PinArrival> arrivals;
};

// Read one session's log
StaReport read_sta_log(const std::string& text, const std::string& log_name, const std::vector<std::string>& pins);

// OpenSTA holds capacitance in single precision: each value is rounded when it is read and again when it is scaled
// to farads, and each of the additions rounds once, so its sum is within (values + 1) * 2^-24 of the exact one,
// relative. One more 2^-24 covers the conversion back for the report, and half of the last of the kStaCapDigits
// printed decimals is allowed beside that.
constexpr int kStaCapDigits = 9;
bool float_sum_near(double reported, double exact, size_t values);

// Check OpenSTA's load
void check_sta_load(const StaReport& report, const rc::Tree& tree, const std::string& where);

}  // namespace tla::study
