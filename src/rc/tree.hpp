#pragma once
// An RC tree as SPEF describes one net: nodes (driver pin, internal NET:n nodes, sink pins), one resistor
// between each node and its parent, wire capacitance to ground on nodes, and each sink's pin capacitance
// (*CONN *L), which is the extrinsic load. Units: R in ohm, C in fF, time in ps (ohm * fF = 1e-3 ps).
#include <string>
#include <vector>

namespace tla::rc {

constexpr double kOhmFemtofaradToPs = 1e-3;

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

  std::vector<int> sinks() const;
  std::vector<std::vector<int>> children() const;
  double c_wire_total_ff() const;
  double c_pin_total_ff() const;
  double c_total_ff() const { return c_wire_total_ff() + c_pin_total_ff(); }
  int find(const std::string& node_name) const;  // -1 if absent
};

// Builds a tree from named nodes and resistors, as a reader meets them. Every refusal names the file and
// the line that caused it (line 0 where no single line is to blame).
class TreeBuilder {
 public:
  TreeBuilder(std::string tree_name, std::string file);
  // Declares a node (idempotent); returns its index in the builder.
  int node(const std::string& name);
  void driver(const std::string& name, long line);
  void sink(const std::string& name, double c_pin_ff, long line);
  void capacitor(const std::string& name, double c_ff, long line);
  void resistor(const std::string& a, const std::string& b, double r_ohm, long line);
  // Declares that a node name must be a pin of *CONN to appear (set by the SPEF reader for pin-like names).
  bool has_node(const std::string& name) const;
  Tree build() const;

 private:
  struct Res {
    int a, b;
    double r;
    long line;
  };
  std::string name_, file_;
  std::vector<std::string> names_;
  std::vector<double> c_wire_, c_pin_;
  std::vector<char> sink_;
  std::vector<long> first_line_;
  int driver_ = -1;
  long driver_line_ = 0;
  std::vector<Res> res_;
};

}  // namespace tla::rc
