// Elmore delay of RC trees
#include "rc/elmore.hpp"

#include <cmath>

namespace tla::rc {

std::vector<SinkDelay> elmore(const Tree& tree) {
  ElmoreWorkspace work;
  std::vector<SinkDelay> out;
  elmore_into(tree, work, out);
  return out;
}

void elmore_into(const Tree& tree, ElmoreWorkspace& work, std::vector<SinkDelay>& out) {
  const size_t n = tree.nodes.size();
  // Copy into flat arrays
  auto& parent = work.parent;
  auto& r_ps_per_ff = work.r_ps_per_ff;
  auto& c_wire = work.c_wire;
  auto& c_pin = work.c_pin;
  parent.resize(n);
  r_ps_per_ff.resize(n);
  c_wire.resize(n);
  c_pin.resize(n);
  for (size_t k = 0; k < n; ++k) {
    const Node& node = tree.nodes[k];
    parent[k] = node.parent;
    r_ps_per_ff[k] = node.r_parent_ohm * kOhmFemtofaradToPs;
    c_wire[k] = node.c_wire_ff;
    c_pin[k] = node.c_pin_ff;
  }

  // Sum the capacitance downstream
  auto& down_wire = work.down_wire;
  auto& down_pin = work.down_pin;
  down_wire.assign(c_wire.begin(), c_wire.end());
  down_pin.assign(c_pin.begin(), c_pin.end());
  for (size_t k = n; k-- > 1;) {
    down_wire[parent[k]] += down_wire[k];
    down_pin[parent[k]] += down_pin[k];
  }

  // Walk down for T_D
  auto& tint = work.tint;
  auto& text = work.text;
  auto& s = work.s;
  tint.assign(n, 0.0);
  text.assign(n, 0.0);
  s.assign(n, 0.0);
  for (size_t k = 1; k < n; ++k) {
    const int p = parent[k];
    tint[k] = tint[p] + r_ps_per_ff[k] * down_wire[k];
    text[k] = text[p] + r_ps_per_ff[k] * down_pin[k];
    s[k] = (c_wire[k] + c_pin[k]) * (tint[k] + text[k]);
  }
  // Second moment: the same two passes with C_j * T_D(j) in place of C_j.
  for (size_t k = n; k-- > 1;) s[parent[k]] += s[k];
  auto& m2 = work.m2;
  m2.assign(n, 0.0);
  for (size_t k = 1; k < n; ++k) m2[k] = m2[parent[k]] + r_ps_per_ff[k] * s[k];

  // Count depth and branch nodes
  auto& child_count = work.child_count;
  auto& depth = work.depth;
  auto& branches = work.branches;
  child_count.assign(n, 0);
  depth.assign(n, 0);
  branches.assign(n, 0);
  size_t sinks = 0;
  for (size_t k = 1; k < n; ++k) ++child_count[parent[k]];
  for (size_t k = 1; k < n; ++k) {
    const int p = parent[k];
    depth[k] = depth[p] + 1;
    branches[k] = branches[p] + (child_count[p] >= 2 ? 1 : 0);
    sinks += tree.nodes[k].is_sink ? 1 : 0;
  }

  // Write each sink's delays
  const double ln2 = std::log(2.0), ln9 = std::log(9.0);
  out.clear();
  out.reserve(sinks);
  for (size_t k = 0; k < n; ++k) {
    if (!tree.nodes[k].is_sink) continue;
    SinkDelay d;
    d.sink = tree.nodes[k].name;
    d.depth = depth[k];
    d.branch_nodes = branches[k];
    d.tint_ps = tint[k];
    d.text_ps = text[k];
    d.td_ps = tint[k] + text[k];
    d.t50_est_ps = ln2 * d.td_ps;
    d.t1090_est_ps = ln9 * d.td_ps;
    d.m2_ps2 = m2[k];
    out.push_back(std::move(d));
  }
}

std::string tree_family(const std::string& name) {
  const auto starts = [&](const char* p) { return name.rfind(p, 0) == 0; };
  if (starts("chain_")) return "chain";
  if (starts("bal2_") || starts("bal3_")) return "balanced";
  if (starts("unbal_")) return "unbalanced";
  if (starts("wide_")) return "wide";
  if (starts("shield_")) return "shielded";
  if (name == "rc1") return "single";
  return "other";
}

}  // namespace tla::rc
