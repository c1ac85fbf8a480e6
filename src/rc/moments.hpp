// Moments by nodal analysis
#pragma once
#include <vector>

#include "rc/tree.hpp"

namespace tla::rc {

struct NodeMoments {
  std::vector<double> m1_ps;
  std::vector<double> m2_ps2;
};

// With the driver held by an ideal source, G * m1 = C * 1 and G * m2 = C * m1 on the tree's conductance matrix
// with the driver's row removed. The driver's entries are 0.
NodeMoments mna_moments(const Tree& tree);

// The driving-point admittance Y(s) = y0 + y1 s + y2 s^2 + ... at the driver, from the whole conductance and
// capacitance matrices: Y = g00 + s c00 - g0r (Grr + s Crr)^-1 gr0, expanded in s. y_k is in fF ps^(k-1), and y0
// (in 1/ohm) is 0 for a tree with no path to ground but through its capacitors.
std::vector<double> admittance_moments(const Tree& tree, int count);

}  // namespace tla::rc
