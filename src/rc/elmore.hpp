#pragma once
// Elmore delay of every sink of an RC tree ("Elmore delay", encyclopedia article, the parts "T_D = R_1 C_1 +
// ..." and "Elmore Delay from A to B"; "Net Delays", lecture slides, "Elmore Delay for RC Trees").
// One pass from the sinks up gives C_down(k); one pass down gives T_D(i) = T_D(parent) + R(parent->i) *
// C_down(i). Off-path capacitance is thus charged through the resistance common to its path and the sink's.
#include <string>
#include <vector>

#include "rc/tree.hpp"

namespace tla::rc {

struct SinkDelay {
  std::string sink;
  int depth = 0;         // resistors on the path from the driver
  int branch_nodes = 0;  // nodes on the path, the sink excluded, with two or more children
  double td_ps = 0;      // T_D, the first moment of the impulse response
  double tint_ps = 0;    // T_D from wire capacitance alone (intrinsic)
  double text_ps = 0;    // T_D from sink pin capacitance alone (extrinsic)
  double t50_est_ps = 0;    // ln(2) * T_D, the single-pole 50% estimate
  double t1090_est_ps = 0;  // ln(9) * T_D, the single-pole 10-90% estimate
  double m2_ps2 = 0;        // second moment: sum over path R_e * sum over downstream C_j * T_D(j)
};

// Per sink, in the tree's node order.
std::vector<SinkDelay> elmore(const Tree& tree);

// The per-node arrays of the passes, kept by a caller that times many trees so that each call reuses them.
struct ElmoreWorkspace {
  std::vector<int> parent, child_count, depth, branches;
  std::vector<double> r_ps_per_ff, c_wire, c_pin, down_wire, down_pin, tint, text, s, m2;
};

// As elmore(), into out (cleared first), with the arrays of work.
void elmore_into(const Tree& tree, ElmoreWorkspace& work, std::vector<SinkDelay>& out);

// The family of a tree by its name: chain_, bal2_/bal3_ (balanced), unbal_ (unbalanced), wide_ (random
// wide spread), shield_ (shielded), rc1 (single).
std::string tree_family(const std::string& name);

}  // namespace tla::rc
