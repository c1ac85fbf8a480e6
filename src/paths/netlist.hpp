#pragma once
// Mapped netlist as Yosys writes it
#include <set>
#include <string>
#include <vector>

#include "char/catalogue.hpp"

namespace tla::paths {

// A pin's connection: a net, a constant (1'h0, 1'h1) or nothing.
struct Connection {
  std::string pin;
  std::string net;  // empty for a constant or an open pin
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

  const Port* port(const std::string& name) const;  // nullptr if absent
};

// Reads the one module of a structural netlist written by `write_verilog -noattr -noexpr`: single-bit port,
// input, output and wire declarations and instances with named connections to nets or constants. A bus, an
// assign, an attribute, a second module or any other statement is refused with file and line.
Netlist read_netlist(const std::string& text, const std::string& file);

// The instances whose cell is none of the library's, each as "CELL INSTANCE (line N)": generic cells that
// the mapping left.
std::vector<std::string> generic_cells(const Netlist& netlist, const std::set<std::string>& library_cells);

// One net of the design: its driver (INST:PIN of a cell output, or an input port) and its loads (INST:PIN of a
// cell input, or an output port), each sorted by name.
struct DesignNet {
  std::string name;
  std::string driver;
  std::vector<std::string> loads;
};

// The nets of a mapped netlist whose cells are all in the catalogue, sorted by name. A net with no driver,
// two drivers or no load, an input pin left open, a pin the catalogue does not know and a name that SPEF,
// SPICE or Tcl would need escaped are refused with file and line.
std::vector<DesignNet> design_nets(const Netlist& netlist, const chr::Catalogue& catalogue);

}  // namespace tla::paths
