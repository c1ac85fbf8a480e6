// Verilog of RC trees
#include "rc/verilog.hpp"

#include <sstream>

namespace tla::rc {

std::string write_verilog(const std::string& module, const std::vector<Tree>& trees, const std::string& comment) {
  std::ostringstream o;
  o << "// " << comment << "\n";

  // Write ports, then nets
  o << "module " << module << " (";
  bool first = true;
  for (const auto& t : trees) {
    o << (first ? "" : ", ") << t.nodes[0].name;
    first = false;
    for (int s : t.sinks()) o << ", " << t.nodes[s].name;
  }
  o << ");\n";
  for (const auto& t : trees) {
    o << "  input " << t.nodes[0].name << ";\n";
    for (int s : t.sinks()) o << "  output " << t.nodes[s].name << ";\n";
    o << "  wire " << t.name << ";\n  assign " << t.name << " = " << t.nodes[0].name << ";\n";
    for (int s : t.sinks()) o << "  assign " << t.nodes[s].name << " = " << t.name << ";\n";
  }
  o << "endmodule\n";
  return o.str();
}

}  // namespace tla::rc
