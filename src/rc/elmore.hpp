// Elmore delay of RC trees
#pragma once
#include <string>
#include <vector>

#include "rc/tree.hpp"

namespace tla::rc {

// depth counts the resistors from the driver, and branch_nodes the nodes of two or more children on the path
// before the sink. T_int and T_ext are T_D from the wire and from the sink pins alone.
struct SinkDelay {
  std::string sink;
  int depth = 0;
  int branch_nodes = 0;
  double td_ps = 0;
  double tint_ps = 0;
  double text_ps = 0;
  double t50_est_ps = 0;
  double t1090_est_ps = 0;
  double m2_ps2 = 0;
};

// One pass from the sinks up gives C_down(k), and one pass down gives T_D(i) = T_D(parent) + R(parent->i) *
// C_down(i), so off-path capacitance is charged through the resistance its path shares with the sink's ("Elmore
// delay", encyclopedia article, the parts "T_D = R_1 C_1 + ..." and "Elmore Delay from A to B"; "Net Delays",
// lecture slides, "Elmore Delay for RC Trees"). The sinks come in the tree's node order.
std::vector<SinkDelay> elmore(const Tree& tree);

// Keep the arrays between calls
struct ElmoreWorkspace {
  std::vector<int> parent, child_count, depth, branches;
  std::vector<double> r_ps_per_ff, c_wire, c_pin, down_wire, down_pin, tint, text, s, m2;
};

void elmore_into(const Tree& tree, ElmoreWorkspace& work, std::vector<SinkDelay>& out);

// Name the family by prefix
std::string tree_family(const std::string& name);

}  // namespace tla::rc
