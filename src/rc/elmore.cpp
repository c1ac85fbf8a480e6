#include "rc/elmore.hpp"

#include <cmath>

namespace tla::rc {

std::vector<double> elmore_node_delays(const Tree& tree, const std::vector<double>& c_ff) {
  const size_t n = tree.nodes.size();
  std::vector<double> c_down(c_ff);
  for (size_t k = n; k-- > 1;) c_down[tree.nodes[k].parent] += c_down[k];
  std::vector<double> td(n, 0.0);
  for (size_t k = 1; k < n; ++k)
    td[k] = td[tree.nodes[k].parent] + tree.nodes[k].r_parent_ohm * c_down[k] * kOhmFemtofaradToPs;
  return td;
}

std::vector<SinkDelay> elmore(const Tree& tree) {
  const size_t n = tree.nodes.size();
  std::vector<double> c_all(n), c_wire(n), c_pin(n);
  for (size_t k = 0; k < n; ++k) {
    c_wire[k] = tree.nodes[k].c_wire_ff;
    c_pin[k] = tree.nodes[k].c_pin_ff;
    c_all[k] = c_wire[k] + c_pin[k];
  }
  const auto td = elmore_node_delays(tree, c_all);
  const auto tint = elmore_node_delays(tree, c_wire);
  const auto text = elmore_node_delays(tree, c_pin);
  // Second moment: the same two passes with C_j * T_D(j) in place of C_j.
  std::vector<double> s(n);
  for (size_t k = 0; k < n; ++k) s[k] = c_all[k] * td[k];
  const auto m2 = elmore_node_delays(tree, s);

  std::vector<int> child_count(n, 0), depth(n, 0), branches(n, 0);
  for (size_t k = 1; k < n; ++k) ++child_count[tree.nodes[k].parent];
  for (size_t k = 1; k < n; ++k) {
    const int p = tree.nodes[k].parent;
    depth[k] = depth[p] + 1;
    branches[k] = branches[p] + (child_count[p] >= 2 ? 1 : 0);
  }
  std::vector<SinkDelay> out;
  for (int k : tree.sinks()) {
    SinkDelay d;
    d.sink = tree.nodes[k].name;
    d.depth = depth[k];
    d.branch_nodes = branches[k];
    d.td_ps = td[k];
    d.tint_ps = tint[k];
    d.text_ps = text[k];
    d.t50_est_ps = std::log(2.0) * td[k];
    d.t1090_est_ps = std::log(9.0) * td[k];
    d.m2_ps2 = m2[k];
    out.push_back(d);
  }
  return out;
}

std::string tree_family(const std::string& name) {
  const auto starts = [&](const char* p) { return name.rfind(p, 0) == 0; };
  if (starts("chain_")) return "chain";
  if (starts("bal2_") || starts("bal3_")) return "balanced";
  if (starts("unbal_")) return "unbalanced";
  if (name == "rc1") return "single";
  return "other";
}

}  // namespace tla::rc
