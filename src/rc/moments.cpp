// Moments by nodal analysis
#include "rc/moments.hpp"

#include <Eigen/Sparse>
#include <Eigen/SparseCholesky>

#include "util/error.hpp"

namespace tla::rc {

NodeMoments mna_moments(const Tree& tree) {
  const int n = static_cast<int>(tree.nodes.size()) - 1;
  NodeMoments out;
  out.m1_ps.assign(n + 1, 0.0);
  out.m2_ps2.assign(n + 1, 0.0);
  if (n <= 0) return out;

  // Stamp the conductances and capacitances
  std::vector<Eigen::Triplet<double>> g;
  Eigen::VectorXd c(n);
  for (int k = 1; k <= n; ++k) {
    const auto& node = tree.nodes[k];
    const double y = 1.0 / node.r_parent_ohm;
    g.emplace_back(k - 1, k - 1, y);
    if (node.parent > 0) {
      g.emplace_back(node.parent - 1, node.parent - 1, y);
      g.emplace_back(k - 1, node.parent - 1, -y);
      g.emplace_back(node.parent - 1, k - 1, -y);
    }
    c[k - 1] = (node.c_wire_ff + node.c_pin_ff) * kOhmFemtofaradToPs;
  }

  // Solve for m1, then m2
  Eigen::SparseMatrix<double> G(n, n);
  G.setFromTriplets(g.begin(), g.end());
  Eigen::SimplicialLDLT<Eigen::SparseMatrix<double>> solver(G);
  if (solver.info() != Eigen::Success) throw RunError("MNA: the conductance matrix of " + tree.name + " is singular");
  const Eigen::VectorXd m1 = solver.solve(c);
  const Eigen::VectorXd m2 = solver.solve(Eigen::VectorXd(c.cwiseProduct(m1)));
  for (int k = 1; k <= n; ++k) {
    out.m1_ps[k] = m1[k - 1];
    out.m2_ps2[k] = m2[k - 1];
  }
  return out;
}

std::vector<double> admittance_moments(const Tree& tree, int count) {
  const int n = static_cast<int>(tree.nodes.size()) - 1;
  std::vector<double> y(count + 1, 0.0);
  if (n <= 0 || count < 0) return y;

  // Stamp the driver's row apart from the rest
  std::vector<Eigen::Triplet<double>> g;
  Eigen::VectorXd c(n), g_driver = Eigen::VectorXd::Zero(n);
  double g00 = 0;
  for (int k = 1; k <= n; ++k) {
    const auto& node = tree.nodes[k];
    const double conductance = 1.0 / node.r_parent_ohm;
    g.emplace_back(k - 1, k - 1, conductance);
    if (node.parent > 0) {
      g.emplace_back(node.parent - 1, node.parent - 1, conductance);
      g.emplace_back(k - 1, node.parent - 1, -conductance);
      g.emplace_back(node.parent - 1, k - 1, -conductance);
    } else {
      g00 += conductance;
      g_driver[k - 1] = -conductance;
    }
    c[k - 1] = (node.c_wire_ff + node.c_pin_ff) * kOhmFemtofaradToPs;
  }
  Eigen::SparseMatrix<double> G(n, n);
  G.setFromTriplets(g.begin(), g.end());
  Eigen::SimplicialLDLT<Eigen::SparseMatrix<double>> solver(G);
  if (solver.info() != Eigen::Success) throw RunError("MNA: the conductance matrix of " + tree.name + " is singular");

  // Expand (Grr + s Crr)^-1 gr0 term by term
  Eigen::VectorXd x = solver.solve(g_driver);
  y[0] = g00 - g_driver.dot(x);
  const double c_driver = (tree.nodes[0].c_wire_ff + tree.nodes[0].c_pin_ff) * kOhmFemtofaradToPs;
  double sign = 1;
  for (int k = 1; k <= count; ++k) {
    x = solver.solve(Eigen::VectorXd(c.cwiseProduct(x)));
    sign = -sign;
    y[k] = (-sign * g_driver.dot(x) + (k == 1 ? c_driver : 0)) / kOhmFemtofaradToPs;
  }
  return y;
}

}  // namespace tla::rc
