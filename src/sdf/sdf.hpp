#pragma once
// SDF (IEEE 1497) of an RC tree's Elmore delays
#include <string>
#include <vector>

#include "rc/spef.hpp"
#include "rc/tree.hpp"

namespace tla::sdf {

// One INTERCONNECT: rise and fall, each as min, typ and max, in ps.
struct Interconnect {
  std::string from, to;
  double rise_ps[3] = {0, 0, 0};
  double fall_ps[3] = {0, 0, 0};
  long line = 0;
};

struct SdfFile {
  std::string path, design, celltype, instance;
  double timescale_ps = 0;
  std::vector<Interconnect> interconnects;
};

// The SDF name of a SPEF pin: the SPEF delimiter ':' between instance and pin becomes the divider '/'.
std::string sdf_pin(const std::string& spef_name);

// Writes one tree as an SDF file with TIMESCALE 1ps: one CELL of the design named after the tree, one
// INTERCONNECT from the driver to each sink carrying T_D for rise and fall. The driver is passed as it is
// to write_spef, so a tree rewritten for a cell (u1:QN) gets the same pin in both files.
std::string write_sdf(const rc::Tree& tree, const rc::SpefDriver& driver = {}, const std::string& program = "tla sdf");

// Reads the part of SDF that write_sdf writes, and // comments, values scaled to ps by the TIMESCALE. Anything else (an
// unknown keyword, IOPATH, INCREMENT, an empty or garbled value, unbalanced parentheses) is refused
// with file and line.
SdfFile read_sdf(const std::string& text, const std::string& file);
SdfFile read_sdf_file(const std::string& path);

}  // namespace tla::sdf
