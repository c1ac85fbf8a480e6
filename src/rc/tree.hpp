// RC tree of one net
#pragma once
#include <string>
#include <unordered_map>
#include <vector>

namespace tla::rc {

// R is held in ohm, C in fF and time in ps, so ohm * fF needs this factor.
constexpr double kOhmFemtofaradToPs = 1e-3;

struct Node {
  std::string name;
  double c_wire_ff = 0;
  double c_pin_ff = 0;
  bool is_sink = false;
  int parent = -1;
  double r_parent_ohm = 0;
};

// Nodes are stored from the driver down: node 0 is the driver and every parent precedes its children.
struct Tree {
  std::string name;
  std::vector<Node> nodes;
  std::string file;
  long line = 0;
  // The committed cases carry on their *D_NET line the wire capacitance the generator drew before it rounded
  // each value. Any other tree holds -1 here and writes the sum of its nodes.
  double drawn_wire_ff = -1;

  std::vector<int> sinks() const;
  std::vector<std::vector<int>> children() const;
  double c_wire_total_ff() const;
  double c_pin_total_ff() const;
  double c_total_ff() const { return c_wire_total_ff() + c_pin_total_ff(); }
  // Search linearly, -1 if absent
  int find(const std::string& node_name) const;
  std::unordered_map<std::string, int> index() const;
};

// Builds a tree from named nodes and resistors, as a reader meets them. A refusal names the net's *D_NET line
// where no single line is to blame.
class TreeBuilder {
 public:
  TreeBuilder(std::string tree_name, std::string file, long net_line = 0);
  int node(const std::string& name);
  void driver(const std::string& name, long line);
  void sink(const std::string& name, double c_pin_ff, long line);
  void capacitor(const std::string& name, double c_ff, long line);
  void resistor(const std::string& a, const std::string& b, double r_ohm, long line);
  bool has_node(const std::string& name) const;
  Tree build() const;

 private:
  struct Res {
    int a, b;
    double r;
    long line;
  };
  int node_at(const std::string& name, long line);
  std::string name_, file_;
  long net_line_ = 0;
  std::vector<std::string> names_;
  std::unordered_map<std::string, int> index_;
  std::vector<double> c_wire_, c_pin_;
  std::vector<char> sink_;
  std::vector<long> first_line_;
  int driver_ = -1;
  long driver_line_ = 0;
  std::vector<Res> res_;
};

}  // namespace tla::rc
