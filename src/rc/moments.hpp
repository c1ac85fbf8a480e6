#pragma once
// The second computation of the moments, by modified nodal analysis with Eigen: with the driver held by an
// ideal source, G * m1 = C * 1 and G * m2 = C * m1 on the tree's conductance matrix (driver row removed).
#include <vector>

#include "rc/tree.hpp"

namespace tla::rc {

struct NodeMoments {
  std::vector<double> m1_ps;   // per node, the driver's entry is 0
  std::vector<double> m2_ps2;
};

NodeMoments mna_moments(const Tree& tree);

}  // namespace tla::rc
