// Generated case set of RC trees
#include "rc/cases.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <map>
#include <sstream>
#include <stdexcept>

#include "rc/elmore.hpp"
#include "util/cli.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

namespace tla::rc {

std::uint64_t Rng::next() {
  std::uint64_t z = (state_ += 0x9E3779B97F4A7C15ULL);
  z = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ULL;
  z = (z ^ (z >> 27)) * 0x94D049BB133111EBULL;
  return z ^ (z >> 31);
}

double Rng::uniform(double lo, double hi) {
  const double u = static_cast<double>(next() >> 11) * (1.0 / 9007199254740992.0);
  return lo + (hi - lo) * u;
}

double Rng::log_uniform(double lo, double hi) { return std::exp(uniform(std::log(lo), std::log(hi))); }

int Rng::integer(int lo, int hi) {
  return lo + static_cast<int>(next() % static_cast<std::uint64_t>(hi - lo + 1));
}

std::string default_setrc() { return env_or("FLOW_HOME", "/opt/orfs/flow") + "/platforms/asap7/setRC.tcl"; }

std::vector<Layer> read_layer_rc(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, "cannot open the platform's RC script");
  std::map<std::string, Layer> found;
  std::string line;
  long n = 0;
  while (std::getline(in, line)) {
    ++n;
    const auto w = words_of(line);
    if (w.empty() || w[0] != "set_layer_rc") continue;
    Layer l;
    double r = -1, c = -1;
    for (size_t i = 1; i + 1 < w.size(); i += 2) {
      if (w[i] == "-layer") l.name = w[i + 1];
      else if (w[i] == "-resistance" && !parse_number(w[i + 1], r)) throw InputError(path, n, "garbled -resistance");
      else if (w[i] == "-capacitance" && !parse_number(w[i + 1], c)) throw InputError(path, n, "garbled -capacitance");
    }
    if (l.name.empty()) continue;

    // Refuse bad used layers
    const bool used = l.name.size() == 2 && l.name[0] == 'M' && l.name[1] >= '2' && l.name[1] <= '7';
    if (!(r > 0) || !(c > 0)) {
      if (used) throw InputError(path, n, "layer " + l.name + ": a resistance and a capacitance over 0 are needed");
      continue;
    }
    l.r_ohm_per_um = r * 1e3;
    l.c_ff_per_um = c;
    found[l.name] = l;
  }

  // Take M2 to M7
  std::vector<Layer> out;
  for (const char* name : {"M2", "M3", "M4", "M5", "M6", "M7"}) {
    const auto it = found.find(name);
    if (it == found.end()) throw InputError(path, 0, std::string("no set_layer_rc for ") + name);
    out.push_back(it->second);
  }
  return out;
}

namespace {

// Build trees by segment
class Gen {
 public:
  explicit Gen(std::string name) : name_(std::move(name)) { add_node(-1, 0); }
  int segment(int parent, const Layer& layer, double length_um) {
    const double c = layer.c_ff_per_um * length_um;
    const int k = add_node(parent, layer.r_ohm_per_um * length_um);
    // Halve C at both ends
    c_wire_[parent] += c / 2;
    c_wire_[k] += c / 2;
    return k;
  }
  int resistor(int parent, double r_ohm) { return add_node(parent, r_ohm); }
  void capacitor(int k, double c_ff) { c_wire_[k] += c_ff; }
  void sink(int k, double c_pin_ff) {
    sink_[k] = 1;
    pin_[k] = c_pin_ff;
  }
  void name(int k, const std::string& pin) { pins_[k] = pin; }
  int size() const { return static_cast<int>(parent_.size()); }
  Tree tree() const {
    Tree t;
    t.name = name_;
    t.drawn_wire_ff = 0;
    for (double c : c_wire_) t.drawn_wire_ff += c;
    int sinks = 0, inner = 0;
    for (int k = 0; k < size(); ++k) {
      Node n;
      n.name = k == 0 ? "in" : sink_[k] ? "s" + std::to_string(++sinks) : name_ + ":" + std::to_string(++inner);
      if (const auto it = pins_.find(k); it != pins_.end()) n.name = it->second;
      // Round to the 12 digits of the committed cases, so that the tree in memory is the one its files hold.
      n.c_wire_ff = rounded_number(c_wire_[k]);
      n.c_pin_ff = rounded_number(pin_[k]);
      n.is_sink = sink_[k];
      n.parent = parent_[k];
      n.r_parent_ohm = rounded_number(r_[k]);
      t.nodes.push_back(n);
    }
    return t;
  }

 private:
  int add_node(int parent, double r) {
    parent_.push_back(parent);
    r_.push_back(r);
    c_wire_.push_back(0);
    pin_.push_back(0);
    sink_.push_back(0);
    return size() - 1;
  }
  std::string name_;
  std::vector<int> parent_;
  std::vector<double> r_, c_wire_, pin_;
  std::vector<char> sink_;
  std::map<int, std::string> pins_;
};

std::string two(int n) {
  char b[16];
  std::snprintf(b, sizeof b, "%02d", n);
  return b;
}

struct Draw {
  Rng& rng;
  const std::vector<Layer>& layers;
  const Layer& layer() { return layers[rng.integer(0, static_cast<int>(layers.size()) - 1)]; }
  double length() { return rng.uniform(0.5, 20.0); }
  double pin() { return rng.uniform(0.3, 2.0); }
  int segment(Gen& g, int parent) {
    const Layer& l = layer();
    return g.segment(parent, l, length());
  }
};

Tree chain(int nodes, Draw& d) {
  Gen g("chain_" + two(nodes));
  int k = 0;
  for (int i = 1; i < nodes; ++i) k = d.segment(g, k);
  g.sink(k, d.pin());
  return g.tree();
}

// Build a balanced tree
Tree balanced(int arity, int levels, Draw& d) {
  int nodes = 0;
  for (int l = 0, w = 1; l <= levels; ++l, w *= arity) nodes += w;
  Gen g("bal" + std::to_string(arity) + "_" + two(nodes));
  std::vector<int> front{0};
  for (int l = 0; l < levels; ++l) {
    const Layer& layer = d.layer();
    const double len = d.length();
    std::vector<int> next;
    for (int p : front)
      for (int a = 0; a < arity; ++a) next.push_back(g.segment(p, layer, len));
    front = next;
  }
  const double pin = d.pin();
  for (int k : front) g.sink(k, pin);
  return g.tree();
}

// Hang stubs off a trunk
Tree trunk_with_stubs(int nodes, Draw& d) {
  Gen g("unbal_" + two(nodes) + "_t");
  const int m = nodes / 2;
  int k = 0;
  std::vector<int> trunk;
  for (int i = 0; i < m; ++i) trunk.push_back(k = d.segment(g, k));
  for (int i = 0; i + 1 < m; ++i) g.sink(d.segment(g, trunk[i]), d.pin());
  g.sink(trunk.back(), d.pin());
  return g.tree();
}

// Fork shallow and deep sinks
Tree deep_and_shallow(int nodes, Draw& d) {
  Gen g("unbal_" + two(nodes) + "_d");
  const int a = d.segment(g, 0);
  g.sink(d.segment(g, a), d.pin());
  int k = a;
  while (g.size() < nodes) k = d.segment(g, k);
  g.sink(k, d.pin());
  return g.tree();
}

// Grow a random tree
Tree random_tree(int nodes, int index, Draw& d) {
  Gen g("unbal_" + two(nodes) + "_r" + std::to_string(index));
  std::vector<int> children(1, 0);
  for (int i = 1; i < nodes; ++i) {
    const int p = d.rng.integer(0, g.size() - 1);
    d.segment(g, p);
    ++children[p];
    children.push_back(0);
  }
  for (int k = 1; k < g.size(); ++k)
    if (children[k] == 0) g.sink(k, d.pin());
  return g.tree();
}

// A light sink sits one short segment past a branch node, beside a heavy stub of M2 and a 2 fF pin: off-path
// charge that must be lumped at the branch node.
Tree heavy_stub(int nodes, int branch_segments, int index, const std::vector<Layer>& layers) {
  Gen g("unbal_" + two(nodes) + "_s" + std::to_string(index));
  const Layer& m2 = layers[0];
  int b = 0;
  for (int i = 0; i < branch_segments; ++i) b = g.segment(b, m2, 20.0);
  g.sink(g.segment(b, layers[5], 1.0), 0.3);
  int k = b;
  while (g.size() < nodes) k = g.segment(k, m2, 20.0);
  g.sink(k, 2.0);
  return g.tree();
}

// Put sinks near the driver
Tree near_driver(int nodes, int index, const std::vector<Layer>& layers, bool stub_on_first_node) {
  Gen g("unbal_" + two(nodes) + "_n" + std::to_string(index));
  const Layer& m2 = layers[0];
  int k = g.segment(0, m2, 20.0);
  const int first = k;
  while (g.size() < nodes - 1) k = g.segment(k, m2, 20.0);
  g.sink(k, 1.0);
  g.sink(stub_on_first_node ? g.segment(first, m2, 20.0) : g.segment(0, layers[5], 0.5), 0.3);
  return g.tree();
}

// The E9 tree: most of a shallow sink's m1 is the drop across its segment while the long trunk beside it
// charges, so a run that stops at the sink's own 25 T_D cuts its moment off.
Tree beside_trunk(const std::vector<Layer>& layers) {
  Gen g("unbal_39_e9");
  const Layer& m2 = layers[0];
  const Layer& m7 = layers[5];
  const int neighbour = g.segment(0, m7, 0.5);
  g.sink(g.segment(neighbour, m7, 0.5), 0.3);
  int k = neighbour;
  for (int i = 0; i < 36; ++i) k = g.segment(k, m2, 20.0);
  g.sink(k, 2.0);
  return g.tree();
}

// R and C are drawn log-uniform over 1 ohm to 20 kohm and 0.01 to 100 fF. Such draws seldom span more than 1e7
// in T_D, so the first draw whose span reaches min_span is kept.
Tree wide_spread(int nodes, int index, double min_span, Rng& rng) {
  for (int draw = 0; draw < 100000; ++draw) {
    Gen g("wide_" + two(nodes) + "_w" + std::to_string(index));
    std::vector<int> children(1, 0);
    for (int i = 1; i < nodes; ++i) {
      const int p = rng.integer(0, 4) == 0 ? 0 : rng.integer(0, g.size() - 1);
      const int k = g.resistor(p, rng.log_uniform(1.0, 20e3));
      g.capacitor(k, rng.log_uniform(0.01, 100.0));
      ++children[p];
      children.push_back(0);
    }
    for (int k = 1; k < g.size(); ++k)
      if (children[k] == 0) g.sink(k, rng.log_uniform(0.01, 100.0));

    // Keep a wide enough draw
    Tree t = g.tree();
    double td_min = std::numeric_limits<double>::infinity(), td_max = 0;
    for (const auto& d : elmore(t)) {
      td_min = std::min(td_min, d.td_ps);
      td_max = std::max(td_max, d.td_ps);
    }
    if (td_max >= min_span * td_min) return t;
  }
  throw std::runtime_error("no random tree of " + std::to_string(nodes) + " nodes spans " + std::to_string(min_span) +
                           " in T_D within 100000 draws");
}

// A shielded sink: the branch behind 20 kohm to 10 Mohm makes most of the sink's T_D but reaches it late, so
// its t50 lies far below T_D,min/10.
Tree shielded(int trunk_segments, int branch_segments, int index, Draw& d) {
  const int nodes = 1 + trunk_segments + 1 + 1 + branch_segments;
  Gen g("shield_" + two(nodes) + "_h" + std::to_string(index));
  const Layer& m2 = d.layers[0];
  int a = 0;
  for (int i = 0; i < trunk_segments; ++i) a = g.segment(a, m2, d.rng.uniform(0.5, 2.0));
  g.sink(g.resistor(a, d.rng.log_uniform(1.0, 5.0)), d.pin());
  int k = g.resistor(a, d.rng.log_uniform(20e3, 10e6));
  for (int i = 0; i < branch_segments; ++i) k = g.segment(k, m2, 20.0);
  g.sink(k, d.pin());
  return g.tree();
}

}  // namespace

Tree make_local_net(const std::string& net, const std::string& driver, const std::vector<std::string>& loads, Rng& rng,
                    const std::vector<Layer>& layers) {
  if (loads.empty() || loads.size() > 4)
    throw std::runtime_error("net " + net + " has " + std::to_string(loads.size()) + " loads; local nets have one to four");
  if (layers.size() < 3) throw std::runtime_error("local nets need the layers M2, M3 and M4");

  // Draw the segment counts
  const bool point_to_point = loads.size() == 1;
  const int trunk = point_to_point ? rng.integer(1, 3) : rng.integer(1, 2);
  std::vector<int> branch(point_to_point ? 0 : loads.size());
  for (auto& b : branch) b = rng.integer(1, 2);

  // Share out the net's length
  const double length_um = rng.uniform(1.0, 50.0);
  std::vector<double> weights(trunk);
  for (int b : branch) weights.resize(weights.size() + b);
  double sum = 0;
  for (auto& w : weights) sum += (w = rng.uniform(0.2, 1.0));
  size_t next = 0;
  const auto segment = [&](Gen& g, int parent) {
    const Layer& layer = layers[rng.integer(0, 2)];
    return g.segment(parent, layer, length_um * weights[next++] / sum);
  };

  // Build the trunk and branches
  Gen g(net);
  g.name(0, driver);
  std::vector<int> trunk_nodes;
  int k = 0;
  for (int i = 0; i < trunk; ++i) trunk_nodes.push_back(k = segment(g, k));
  if (point_to_point) {
    g.sink(k, 0);
    g.name(k, loads[0]);
    return g.tree();
  }
  // Hang the first branch on the trunk's end, so that no wire ends without a load.
  for (size_t i = 0; i < loads.size(); ++i) {
    int at = i == 0 ? trunk_nodes.back() : trunk_nodes[rng.integer(0, static_cast<int>(trunk_nodes.size()) - 1)];
    for (int s = 0; s < branch[i]; ++s) at = segment(g, at);
    g.sink(at, 0);
    g.name(at, loads[i]);
  }
  return g.tree();
}

std::vector<Tree> make_cases(std::uint64_t seed, const std::vector<Layer>& layers) {
  Rng rng(seed);
  Draw d{rng, layers};

  // Draw the families in order
  std::vector<Tree> out;
  for (int n : {3, 5, 8, 12, 20, 30, 40}) out.push_back(chain(n, d));
  out.push_back(balanced(2, 2, d));
  out.push_back(balanced(2, 3, d));
  out.push_back(balanced(2, 4, d));
  out.push_back(balanced(3, 2, d));
  out.push_back(balanced(3, 3, d));
  for (int n : {10, 24, 40}) out.push_back(trunk_with_stubs(n, d));
  for (int n : {12, 30}) out.push_back(deep_and_shallow(n, d));
  int index = 0;
  for (int n : {4, 5, 8, 11, 16, 19, 24, 27, 32, 35, 38}) out.push_back(random_tree(n, ++index, d));
  out.push_back(heavy_stub(9, 3, 1, layers));
  out.push_back(heavy_stub(13, 5, 2, layers));
  out.push_back(heavy_stub(17, 6, 3, layers));
  out.push_back(near_driver(6, 1, layers, false));
  out.push_back(near_driver(20, 2, layers, false));
  out.push_back(near_driver(32, 3, layers, true));
  out.push_back(beside_trunk(layers));
  out.push_back(wide_spread(40, 1, 5e7, rng));
  out.push_back(wide_spread(300, 2, 1e9, rng));
  out.push_back(shielded(2, 8, 1, d));
  out.push_back(shielded(3, 16, 2, d));

  // Add rc1 for the constants
  Gen g("rc1");
  g.sink(g.resistor(0, layers[0].r_ohm_per_um * 20.0), 2.0);
  out.push_back(g.tree());
  return out;
}

}  // namespace tla::rc
