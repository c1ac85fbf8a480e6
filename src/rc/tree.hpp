#pragma once
// RC tree of one net
#include <string>
#include <unordered_map>
#include <vector>

namespace tla::rc {

// R is held in ohm, C in fF and time in ps, so ohm * fF needs this factor.
constexpr double kOhmFemtofaradToPs = 1e-3;

// A node is the driver pin, an internal node (NET:n) or a sink pin. A sink's pin capacitance (*CONN *L) is
// the extrinsic load.
struct Node {
  std::string name;
  double c_wire_ff = 0;  // ground capacitance of the wire on this node (*CAP)
  double c_pin_ff = 0;   // sink pin capacitance (*CONN *L); zero on non-sinks
  bool is_sink = false;
  int parent = -1;          // index of the parent node; -1 for the driver
  double r_parent_ohm = 0;  // resistance to the parent
};

// Nodes are stored from the driver down: node 0 is the driver and every parent precedes its children.
struct Tree {
  std::string name;
  std::vector<Node> nodes;
  std::string file;  // where it was read, for refusals; empty for a tree made in memory
  long line = 0;     // its *D_NET line there
  // The wire capacitance the generator drew before it rounded each value, which the committed cases carry on
  // their *D_NET line; negative for any other tree, whose *D_NET line carries the sum of its nodes.
  double drawn_wire_ff = -1;

  std::vector<int> sinks() const;
  std::vector<std::vector<int>> children() const;
  double c_wire_total_ff() const;
  double c_pin_total_ff() const;
  double c_total_ff() const { return c_wire_total_ff() + c_pin_total_ff(); }
  // One look-up by a linear search (-1 if absent); use index() for many.
  int find(const std::string& node_name) const;
  std::unordered_map<std::string, int> index() const;
};

// Builds a tree from named nodes and resistors, as a reader meets them. Every refusal names the file and
// the line that caused it: the net's own line (its *D_NET) where no single line is to blame.
class TreeBuilder {
 public:
  TreeBuilder(std::string tree_name, std::string file, long net_line = 0);
  // Declares a node (idempotent); returns its index in the builder.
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
