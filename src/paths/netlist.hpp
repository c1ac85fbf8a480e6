// Mapped netlist as Yosys writes it
#pragma once
#include <map>
#include <set>
#include <string>
#include <vector>

#include "char/catalogue.hpp"

namespace tla::paths {

struct Connection {
  std::string pin;
  std::string net;
  bool constant = false;
  bool high = false;
};

struct Instance {
  std::string cell, name;
  std::vector<Connection> pins;
  long line = 0;
};

struct Port {
  std::string name;
  bool input = true;
};

struct Netlist {
  std::string file, module;
  std::vector<Port> ports;
  std::set<std::string> wires;
  std::vector<Instance> instances;

  const Port* port(const std::string& name) const;
};

// The reader takes the one module that `write_verilog -noattr -noexpr` writes, with single-bit ports and wires and
// named connections. A bus, an assign or an attribute is refused.
Netlist read_netlist(const std::string& text, const std::string& file);

// List cells the library lacks
std::vector<std::string> generic_cells(const Netlist& netlist, const std::set<std::string>& library_cells);

struct DesignNet {
  std::string name;
  std::string driver;
  std::vector<std::string> loads;
};

// A name that SPEF, SPICE or Tcl would need escaped is refused, as are an open input and a net with two drivers.
std::vector<DesignNet> design_nets(const Netlist& netlist, const chr::Catalogue& catalogue);

// The input ports that can move each pin, keyed by port name and by instance pin as OpenSTA names it (u1/Q). Each
// output of a cell follows every one of its inputs, and feedback through a cell's storage is followed until nothing
// is added.
std::map<std::string, std::set<std::string>> fanin_ports(const Netlist& netlist, const chr::Catalogue& catalogue);

}  // namespace tla::paths
