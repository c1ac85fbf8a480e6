#pragma once
// A whole Liberty library in the shipped library's header conventions, written from what the characteriser
// measured. Group and attribute names are Liberty's own.
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "liberty/table.hpp"

namespace tla::liberty {

struct Timing {
  std::string related_pin, timing_type, timing_sense, when;
  Table cell_rise, cell_fall, rise_transition, fall_transition;
  long line = 0;  // where the reader found the group
};

struct Pin {
  std::string name, direction, function, state_function;
  std::string internal_node;  // direction internal: the state variable it shows
  bool clock = false;
  std::vector<std::pair<std::string, std::string>> flags;  // clock_gate_*_pin : true
  double capacitance = -1, rise_capacitance = -1, fall_capacitance = -1;  // fF; -1: none written
  double max_capacitance = -1;
  std::vector<Timing> timings;
  long line = 0;
};

struct Cell {
  std::string name;
  double area = 0;
  std::vector<std::pair<std::string, std::string>> pg_pins;  // name, pg_type
  std::string storage_group;  // "ff (IQ,IQN)" or "latch (IQ,IQN)"
  std::vector<std::pair<std::string, std::string>> storage_attributes;  // clocked_on "CLK", ...
  std::string clock_gating_integrated_cell;
  std::vector<std::string> statetable_inputs, statetable_rows;  // the clock gate's internal latch
  std::string statetable_state;
  std::vector<Pin> pins;
  long line = 0;
};

struct Library {
  std::string name;
  std::string comment;  // the generator and its inputs
  std::vector<std::pair<std::string, std::string>> attributes;  // simple attributes, written in this order
  std::string capacitive_load_unit;                              // "1,ff"
  std::vector<std::pair<std::string, std::string>> voltage_map;
  double voltage = 0, temperature = 0, process = 1;
  std::vector<Cell> cells;
  std::string file;  // the file the reader read, and the library group's line in it
  long line = 0;
};

std::string write_library(const Library& library);

// A number as the library writes it: six significant digits.
std::string number(double value);

}  // namespace tla::liberty
