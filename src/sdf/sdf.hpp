// SDF of Elmore delays
#pragma once
#include <string>
#include <vector>

#include "rc/spef.hpp"
#include "rc/tree.hpp"

namespace tla::sdf {

// Each value is min, typ and max.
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

// Write : as /
std::string sdf_pin(const std::string& spef_name);

// One INTERCONNECT from the driver to each sink carries T_D for rise and fall (IEEE 1497, TIMESCALE 1ps). The
// driver is passed as it is to write_spef, so a tree rewritten for a cell (u1:QN) gets the same pin in both files.
std::string write_sdf(const rc::Tree& tree, const rc::SpefDriver& driver = {}, const std::string& program = "tla sdf");

// The reader takes what write_sdf writes and // comments, and refuses anything else (IOPATH, INCREMENT, an empty
// value) at its line.
SdfFile read_sdf(const std::string& text, const std::string& file);
SdfFile read_sdf_file(const std::string& path);

}  // namespace tla::sdf
