#pragma once
// The port as a driver of the study: a tree's own input port driven by an ideal ramp
#include <map>
#include <string>
#include <vector>

#include "char/arcs.hpp"
#include "char/kit.hpp"
#include "rc/tree.hpp"

namespace tla::study {

// The tree as OpenSTA reads it from its input port: the SPEF with the driver as port (*P NAME I), and a module
// TREE whose input is the driver and whose outputs are the sinks, all on one wire named as the *D_NET. A tree
// driven from an instance pin is an InputError.
std::string port_spef(const rc::Tree& tree);
std::string port_verilog(const rc::Tree& tree);

// A Liberty library with the header's units, thresholds and operating point and no cell, so that OpenSTA reads
// the port's set_input_transition by the same slew thresholds as the cells' tables.
std::string port_library(const chr::ShippedHeader& header);

// One ngspice run of the port: the tree's R and C, written from the tree as read, driven at its driver node by a
// straight ramp from one rail to the other whose table transition (the header's slew thresholds and derate) is
// slew_ps, starting at 0 from the operating point. The run lasts the ramp and twice the tree's largest T_D,
// past which no sink's 50% can lie (the Elmore bound holds for a ramp). A sink's figure delay_sI is its arrival,
// input 50% to sink 50% by the header's thresholds, as ngspice measures it.
struct PortRun {
  std::string deck;
  std::vector<std::string> figures;
  double tstop_ps = 0;
};
PortRun port_run(const std::string& deck_template, const rc::Tree& tree, const chr::Thresholds& th, double slew_ps, bool rise,
                 double td_max_ps);

// The arrival of every sink in tree.sinks() order, in ps. A missing figure or an arrival that is not positive
// is a RunError naming the sink.
std::vector<double> port_arrivals(const std::map<std::string, double>& figures, const rc::Tree& tree, const std::string& where);

}  // namespace tla::study
