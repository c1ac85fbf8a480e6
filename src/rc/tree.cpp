#include "rc/tree.hpp"

#include <deque>
#include <unordered_map>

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

TreeBuilder::TreeBuilder(std::string tree_name, std::string file)
    : name_(std::move(tree_name)), file_(std::move(file)) {}

int TreeBuilder::node(const std::string& name) {
  for (size_t i = 0; i < names_.size(); ++i)
    if (names_[i] == name) return static_cast<int>(i);
  names_.push_back(name);
  c_wire_.push_back(0);
  c_pin_.push_back(0);
  sink_.push_back(0);
  first_line_.push_back(0);
  return static_cast<int>(names_.size() - 1);
}

bool TreeBuilder::has_node(const std::string& name) const {
  for (const auto& n : names_)
    if (n == name) return true;
  return false;
}

void TreeBuilder::driver(const std::string& name, long line) {
  if (driver_ >= 0)
    throw InputError(file_, line, "net " + name_ + ": a second driver " + name + " (the first is " +
                                      names_[driver_] + ")");
  driver_ = node(name);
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
  c_wire_[node(name)] += c_ff;
}

void TreeBuilder::resistor(const std::string& a, const std::string& b, double r_ohm, long line) {
  if (!(r_ohm > 0)) throw InputError(file_, line, "net " + name_ + ": R <= 0 between " + a + " and " + b);
  if (a == b) throw InputError(file_, line, "net " + name_ + ": a loop: resistor from " + a + " to itself");
  const int ia = node(a), ib = node(b);
  if (!first_line_[ia]) first_line_[ia] = line;
  if (!first_line_[ib]) first_line_[ib] = line;
  res_.push_back({ia, ib, r_ohm, line});
}

Tree TreeBuilder::build() const {
  if (driver_ < 0) throw InputError(file_, 0, "net " + name_ + ": no driver");
  const size_t n = names_.size();
  std::vector<std::vector<int>> adj(n);  // resistor indices per node
  for (size_t r = 0; r < res_.size(); ++r) {
    adj[res_[r].a].push_back(static_cast<int>(r));
    adj[res_[r].b].push_back(static_cast<int>(r));
  }
  std::vector<int> order, parent(n, -2), via(n, -1);
  std::deque<int> queue{driver_};
  parent[driver_] = -1;
  while (!queue.empty()) {
    const int k = queue.front();
    queue.pop_front();
    order.push_back(k);
    for (int r : adj[k]) {
      if (r == via[k]) continue;
      const int other = res_[r].a == k ? res_[r].b : res_[r].a;
      if (parent[other] != -2)
        throw InputError(file_, res_[r].line,
                         "net " + name_ + ": a loop through " + names_[k] + " and " + names_[other]);
      parent[other] = k;
      via[other] = r;
      queue.push_back(other);
    }
  }
  for (size_t k = 0; k < n; ++k) {
    if (parent[k] != -2) continue;
    if (sink_[k])
      throw InputError(file_, first_line_[k], "net " + name_ + ": sink " + names_[k] + " is not in the net (no resistor reaches it)");
    throw InputError(file_, first_line_[k], "net " + name_ + ": an island: " + names_[k] + " is not connected to the driver");
  }
  if (sink_[driver_]) throw InputError(file_, driver_line_, "net " + name_ + ": the driver is also a sink");
  bool any_sink = false;
  for (char s : sink_) any_sink = any_sink || s;
  if (!any_sink) throw InputError(file_, 0, "net " + name_ + ": no sink");

  Tree t;
  t.name = name_;
  std::vector<int> position(n, -1);
  for (size_t i = 0; i < order.size(); ++i) position[order[i]] = static_cast<int>(i);
  for (int k : order) {
    Node node;
    node.name = names_[k];
    node.c_wire_ff = c_wire_[k];
    node.c_pin_ff = c_pin_[k];
    node.is_sink = sink_[k];
    node.parent = parent[k] < 0 ? -1 : position[parent[k]];
    node.r_parent_ohm = via[k] < 0 ? 0 : res_[via[k]].r;
    t.nodes.push_back(node);
  }
  return t;
}

}  // namespace tla::rc
