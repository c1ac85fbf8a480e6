// Liberty libraries
#pragma once
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "liberty/table.hpp"

namespace tla::liberty {

struct Timing {
  std::string related_pin, timing_type, timing_sense, when;
  Table cell_rise, cell_fall, rise_transition, fall_transition;
  long line = 0;
};

// A capacitance of -1 is not written.
struct Pin {
  std::string name, direction, function, state_function;
  std::string internal_node;
  bool clock = false;
  std::vector<std::pair<std::string, std::string>> flags;
  double capacitance = -1, rise_capacitance = -1, fall_capacitance = -1;
  double max_capacitance = -1;
  std::vector<Timing> timings;
  long line = 0;
};

struct Cell {
  std::string name;
  double area = 0;
  std::vector<std::pair<std::string, std::string>> pg_pins;
  std::string storage_group;
  std::vector<std::pair<std::string, std::string>> storage_attributes;
  std::string clock_gating_integrated_cell;
  std::vector<std::string> statetable_inputs, statetable_rows;
  std::string statetable_state;
  std::vector<Pin> pins;
  long line = 0;
};

// The library follows the shipped library's header conventions, and its group and attribute names are Liberty's
// own.
struct Library {
  std::string name;
  std::string comment;
  std::vector<std::pair<std::string, std::string>> attributes;
  std::string capacitive_load_unit;
  std::vector<std::pair<std::string, std::string>> voltage_map;
  double voltage = 0, temperature = 0, process = 1;
  std::vector<Cell> cells;
  std::string file;
  long line = 0;
};

std::string write_library(const Library& library);

// Write six significant digits
std::string number(double value);

}  // namespace tla::liberty
