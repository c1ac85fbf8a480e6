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

}  // namespace tla::rc
