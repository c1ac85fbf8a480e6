#pragma once
// The cell catalogue (cells/asap7_seq.json): what each sequential cell is, as Liberty will say it, and what a
// deck needs to start it from a set state. Read with Boost.PropertyTree; a missing key or a garbled value is an
// InputError naming the file.
#include <map>
#include <string>
#include <vector>

namespace tla::chr {

struct Pin {
  std::string name;
  std::string direction;   // input | output
  bool clock = false;      // Liberty's clock : true
  std::string function;    // outputs only: "IQN", "IQ", ...
};

struct PgPin {
  std::string name;        // VDD, VSS
  std::string pg_type;     // primary_power | primary_ground
};

// One timing arc as the Liberty timing group names it.
struct Arc {
  std::string related_pin;   // CLK
  std::string pin;           // QN
  std::string timing_type;   // rising_edge | falling_edge | combinational | setup_rising | hold_rising ...
  std::string timing_sense;  // non_unate | positive_unate | negative_unate
};

// A state of the inputs the arc does not name (D, SE, SI, ENA) under which a table is measured; the table is
// the slowest over the states the arc allows.
struct SideState {
  std::string name;                       // e.g. "D_for_edge" or "SE0_SI0"
  std::map<std::string, std::string> pins;  // pin -> "0" | "1" | "capture" (the value that makes the edge)
};

// A node inside the prepared subckt that holds state, with the level it takes before a measured output rise
// and before a measured output fall (.ic lines, in volts as a share of vdd: "0" or "1").
struct StorageNode {
  std::string node;       // hierarchical name below the cell instance, as ngspice's .ic needs it
  std::string role;       // master | slave | latch | icg_latch
  std::string before_rise;  // "0" | "1": level for the state that precedes the output's rise
  std::string before_fall;
};

struct Cell {
  std::string name;        // full kit name, DFFHQNx2_ASAP7_75t_R
  std::string group;       // ff | latch | clock_gating
  std::string ff_iq, ff_iqn;                 // ff/latch group's state variables (IQ, IQN)
  std::string clocked_on, next_state;        // ff: clocked_on, next_state; latch: enable, data_in
  std::string clock_gating_integrated_cell;  // ICG only: latch_posedge_precontrol
  std::vector<std::string> ports;            // subckt port order as in the kit netlist
  std::vector<Pin> pins;
  std::vector<PgPin> pg_pins;
  std::vector<Arc> arcs;
  std::vector<SideState> side_states;
  std::vector<StorageNode> storage;
  bool characterised = false;  // only cells marked here are characterised in this release
};

struct Catalogue {
  std::string path;
  std::string kit;           // asap7
  std::string netlist;       // kit netlist path, may hold $PDK_ROOT
  std::vector<Cell> cells;
  const Cell& cell(const std::string& name) const;  // InputError if absent
};

Catalogue read_catalogue(const std::string& path);

}  // namespace tla::chr
