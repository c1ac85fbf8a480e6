#pragma once
// The cell catalogue (cells/asap7_seq.json): what each sequential cell is, in Liberty's terms, and how a deck
// starts it from a set state. A missing key or a garbled value is an InputError naming the file.
#include <map>
#include <string>
#include <vector>

namespace tla::chr {

struct Pin {
  std::string name;
  std::string direction;       // input | output
  bool clock = false;
  std::string function;        // outputs: "IQN", "IQ"
  std::string state_function;  // the clock gate's GCLK: "CLK & IQ"
  std::map<std::string, bool> flags;  // clock_gate_enable_pin, clock_gate_test_pin, ...
};

struct PgPin {
  std::string name;
  std::string pg_type;  // primary_power | primary_ground
};

// The inputs that an arc does not name, each at "0", "1" or "capture" (the value that makes the output edge).
struct SideState {
  std::string name;
  std::map<std::string, std::string> pins;
};

struct Arc {
  std::string related_pin;
  std::string pin;
  std::string timing_type;   // rising_edge | falling_edge | combinational
  std::string timing_sense;  // non_unate | positive_unate | negative_unate
  std::vector<SideState> side_states;
  std::string key() const { return related_pin + "-" + pin; }
};

// A node of the prepared subckt that holds state; level is an expression over the state variables and the
// inputs as they stand when the deck starts.
struct StorageNode {
  std::string node;
  std::string role;  // master | slave | latch
  std::string level;
};

struct Cell {
  std::string name;
  std::string group;  // ff | latch | clock_gating
  std::vector<std::string> state;  // IQ, IQN
  std::string clocked_on, next_state;  // ff
  std::string enable, data_in;         // latch, and the clock gate's internal latch
  std::string clock_gating_integrated_cell;
  std::vector<std::string> statetable_inputs;  // clock gate: the inputs of its statetable, in order
  std::vector<std::string> ports;  // subckt port order of the kit netlist
  std::vector<PgPin> pg_pins;
  std::vector<Pin> pins;
  std::vector<Arc> arcs;
  std::vector<StorageNode> storage;
  bool characterised = false;

  const Pin& pin(const std::string& name) const;  // InputError if absent
  std::vector<std::string> inputs() const;
};

struct Catalogue {
  std::string path;
  std::string kit;
  std::string netlist;  // may hold $PDK_ROOT
  std::vector<Cell> cells;
  const Cell& cell(const std::string& name) const;  // InputError if absent
};

Catalogue read_catalogue(const std::string& path);

// $NAME and ${NAME} replaced from the environment; an unset name is an InputError.
std::string expand_env(const std::string& text, const std::string& where);

}  // namespace tla::chr
