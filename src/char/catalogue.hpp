// Cell catalogue
#pragma once
#include <map>
#include <string>
#include <vector>

// The folder's namespace is chr, because char is a C++ keyword.
namespace tla::chr {

struct Pin {
  std::string name;
  std::string direction;
  bool clock = false;
  std::string function;
  std::string state_function;
  std::map<std::string, bool> flags;
};

struct PgPin {
  std::string name;
  std::string pg_type;
};

// The inputs that an arc does not name, each at "0", "1" or "capture", the value that makes the output edge.
struct SideState {
  std::string name;
  std::map<std::string, std::string> pins;
};

struct Arc {
  std::string related_pin;
  std::string pin;
  std::string timing_type;
  std::string timing_sense;
  std::vector<SideState> side_states;
  std::string key() const { return related_pin + "-" + pin; }
};

// A storage node's level is an expression over the state variables and the inputs as they stand when a deck
// starts.
struct StorageNode {
  std::string node;
  std::string role;
  std::string level;
};

// cells/asap7_seq.json gives each sequential cell in Liberty's terms, and the storage nodes a deck starts from.
// The ports are in the kit netlist's subckt order.
struct Cell {
  std::string name;
  std::string group;
  std::vector<std::string> state;
  std::string clocked_on, next_state;
  std::string enable, data_in;
  std::string clock_gating_integrated_cell;
  std::vector<std::string> statetable_inputs;
  std::vector<std::string> ports;
  std::vector<PgPin> pg_pins;
  std::vector<Pin> pins;
  std::vector<Arc> arcs;
  std::vector<StorageNode> storage;
  bool characterised = false;

  const Pin& pin(const std::string& name) const;
  std::vector<std::string> inputs() const;
};

struct Catalogue {
  std::string path;
  std::string kit;
  std::string netlist;
  std::vector<Cell> cells;
  const Cell& cell(const std::string& name) const;
};

// The catalogue names each cell once, as the R flavour names it (DFFHQNx2_ASAP7_75t_R). Read for another flavour,
// each name takes that flavour's suffix and the netlist is the flavour's; a flavour the kit lacks is refused.
Catalogue read_catalogue(const std::string& path, const std::string& flavour = "R");

// Expand variables, refusing unset ones
std::string expand_env(const std::string& text, const std::string& where);

}  // namespace tla::chr
