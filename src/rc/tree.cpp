// RC tree of one net
#include "rc/tree.hpp"

#include <numeric>

#include "util/error.hpp"

namespace tla::rc {

std::vector<int> Tree::sinks() const {
  std::vector<int> out;
  for (size_t i = 0; i < nodes.size(); ++i)
    if (nodes[i].is_sink) out.push_back(static_cast<int>(i));
  return out;
}

std::vector<std::vector<int>> Tree::children() const {
  std::vector<std::vector<int>> out(nodes.size());
  for (size_t i = 1; i < nodes.size(); ++i) out[nodes[i].parent].push_back(static_cast<int>(i));
  return out;
}

double Tree::c_wire_total_ff() const {
  double c = 0;
  for (const auto& n : nodes) c += n.c_wire_ff;
  return c;
}

double Tree::c_pin_total_ff() const {
  double c = 0;
  for (const auto& n : nodes) c += n.c_pin_ff;
  return c;
}

int Tree::find(const std::string& node_name) const {
  for (size_t i = 0; i < nodes.size(); ++i)
    if (nodes[i].name == node_name) return static_cast<int>(i);
  return -1;
}

std::unordered_map<std::string, int> Tree::index() const {
  std::unordered_map<std::string, int> out;
  out.reserve(nodes.size());
  for (size_t i = 0; i < nodes.size(); ++i) out.emplace(nodes[i].name, static_cast<int>(i));
  return out;
}

TreeBuilder::TreeBuilder(std::string tree_name, std::string file, long net_line)
    : name_(std::move(tree_name)), file_(std::move(file)), net_line_(net_line) {}

int TreeBuilder::node(const std::string& name) {
  const auto [it, fresh] = index_.try_emplace(name, static_cast<int>(names_.size()));
  if (fresh) {
    names_.push_back(name);
    c_wire_.push_back(0);
    c_pin_.push_back(0);
    sink_.push_back(0);
    first_line_.push_back(0);
  }
  return it->second;
}

int TreeBuilder::node_at(const std::string& name, long line) {
  const int k = node(name);
  if (!first_line_[k]) first_line_[k] = line;
  return k;
}

bool TreeBuilder::has_node(const std::string& name) const { return index_.count(name) != 0; }

void TreeBuilder::driver(const std::string& name, long line) {
  if (driver_ >= 0)
    throw InputError(file_, line, "net " + name_ + ": a second driver " + name + " (the first is " +
                                      names_[driver_] + ")");
  driver_ = node_at(name, line);
  driver_line_ = line;
}

void TreeBuilder::sink(const std::string& name, double c_pin_ff, long line) {
  if (c_pin_ff < 0) throw InputError(file_, line, "net " + name_ + ": sink " + name + " has C < 0");
  const int k = node(name);
  if (sink_[k]) throw InputError(file_, line, "net " + name_ + ": sink " + name + " is listed twice");
  sink_[k] = 1;
  c_pin_[k] = c_pin_ff;
  first_line_[k] = line;
}

void TreeBuilder::capacitor(const std::string& name, double c_ff, long line) {
  if (c_ff < 0) throw InputError(file_, line, "net " + name_ + ": C < 0 on " + name);
  c_wire_[node_at(name, line)] += c_ff;
}

void TreeBuilder::resistor(const std::string& a, const std::string& b, double r_ohm, long line) {
  if (!(r_ohm > 0)) throw InputError(file_, line, "net " + name_ + ": R <= 0 between " + a + " and " + b);
  if (a == b) throw InputError(file_, line, "net " + name_ + ": a loop: resistor from " + a + " to itself");
  const int ia = node_at(a, line), ib = node_at(b, line);
  res_.push_back({ia, ib, r_ohm, line});
}

Tree TreeBuilder::build() const {
  if (driver_ < 0) throw InputError(file_, net_line_, "net " + name_ + ": no driver");
  const size_t n = names_.size();

  // Find loops in file order, so that a refusal names the resistor that closed the loop.
  std::vector<int> group(n);
  std::iota(group.begin(), group.end(), 0);
  const auto root = [&](int k) {
    while (group[k] != k) k = group[k] = group[group[k]];
    return k;
  };
  for (const Res& r : res_) {
    const int ra = root(r.a), rb = root(r.b);
    if (ra == rb)
      throw InputError(file_, r.line, "net " + name_ + ": a loop, closed by the resistor between " + names_[r.a] + " and " + names_[r.b]);
    group[ra] = rb;
  }

  // Gather each node's resistors
  std::vector<int> first(n + 1, 0), adjacent(2 * res_.size());
  for (const Res& r : res_) {
    ++first[r.a + 1];
    ++first[r.b + 1];
  }
  std::partial_sum(first.begin(), first.end(), first.begin());
  std::vector<int> fill(first.begin(), first.end() - 1);
  for (size_t r = 0; r < res_.size(); ++r) {
    adjacent[fill[res_[r].a]++] = static_cast<int>(r);
    adjacent[fill[res_[r].b]++] = static_cast<int>(r);
  }

  // Order nodes from the driver
  std::vector<int> order, parent(n, -2), via(n, -1);
  order.reserve(n);
  order.push_back(driver_);
  parent[driver_] = -1;
  for (size_t head = 0; head < order.size(); ++head) {
    const int k = order[head];
    for (int i = first[k]; i < first[k + 1]; ++i) {
      const int r = adjacent[i];
      const int other = res_[r].a == k ? res_[r].b : res_[r].a;
      if (parent[other] != -2) continue;
      parent[other] = k;
      via[other] = r;
      order.push_back(other);
    }
  }

  // Refuse islands and sinkless nets
  for (size_t k = 0; k < n; ++k) {
    if (parent[k] != -2) continue;
    if (sink_[k])
      throw InputError(file_, first_line_[k], "net " + name_ + ": sink " + names_[k] + " is not in the net (no resistor reaches it)");
    throw InputError(file_, first_line_[k], "net " + name_ + ": an island: " + names_[k] + " is not connected to the driver");
  }
  if (sink_[driver_]) throw InputError(file_, driver_line_, "net " + name_ + ": the driver is also a sink");
  bool any_sink = false;
  for (char s : sink_) any_sink = any_sink || s;
  if (!any_sink) throw InputError(file_, net_line_, "net " + name_ + ": no sink");

  // Store nodes in order
  Tree t;
  t.name = name_;
  t.file = file_;
  t.line = net_line_;
  std::vector<int> position(n, -1);
  for (size_t i = 0; i < order.size(); ++i) position[order[i]] = static_cast<int>(i);
  t.nodes.resize(order.size());
  for (size_t i = 0; i < order.size(); ++i) {
    const int k = order[i];
    Node& node = t.nodes[i];
    node.name = names_[k];
    node.c_wire_ff = c_wire_[k];
    node.c_pin_ff = c_pin_[k];
    node.is_sink = sink_[k];
    node.parent = parent[k] < 0 ? -1 : position[parent[k]];
    node.r_parent_ohm = via[k] < 0 ? 0 : res_[via[k]].r;
  }
  return t;
}

}  // namespace tla::rc
