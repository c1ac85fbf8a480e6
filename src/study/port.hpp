// The port as a driver
#pragma once
#include <map>
#include <string>
#include <vector>

#include "char/arcs.hpp"
#include "char/kit.hpp"
#include "rc/tree.hpp"

namespace tla::study {

// Write the port's views
std::string port_spef(const rc::Tree& tree);
std::string port_verilog(const rc::Tree& tree);

// The library has the header's units, thresholds and operating point and no cell, so that OpenSTA reads the
// port's set_input_transition by the same slew thresholds as the cells' tables.
std::string port_library(const chr::ShippedHeader& header);

// The run lasts the ramp and twice the tree's largest T_D, past which no sink's 50% can lie, because the Elmore
// bound holds for a ramp. A sink's figure delay_sI is its arrival by the header's thresholds.
struct PortRun {
  std::string deck;
  std::vector<std::string> figures;
  double tstop_ps = 0;
};
PortRun port_run(const std::string& deck_template, const rc::Tree& tree, const chr::Thresholds& th, double slew_ps, bool rise,
                 double td_max_ps);

// Refuse missing or early arrivals
std::vector<double> port_arrivals(const std::map<std::string, double>& figures, const rc::Tree& tree, const std::string& where);

}  // namespace tla::study
