#pragma once
// A tree as plain SPICE R and C lines (NAME.sp), the netlist the proof simulates. It is written from the
// same in-memory tree as NAME.spef, so a SPEF reader fault shows up as a moment miss.
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "rc/tree.hpp"

namespace tla::rc {

// The SPICE node of a tree node: internal NET:k becomes nk; other names keep letters, digits and _.
std::string spice_node(const Tree& tree, int k);

// R in ohm, wire C as C<k>, sink pin C as Cl_<sink>, capacitances with the f suffix.
std::string write_spice(const Tree& tree, const std::string& origin);

// The elements of such a file, for comparison with the SPEF reader: resistors by node pair (sorted),
// total capacitance to ground by node, in ohm and fF.
struct SpiceRc {
  std::map<std::pair<std::string, std::string>, double> r_ohm;
  std::map<std::string, double> c_ff;
};
// Reads R and C lines (value suffixes f p n u m k meg t g); any other element line is refused.
SpiceRc read_spice_rc(const std::string& text, const std::string& file);

// A SPICE number with an optional scale suffix; false on anything else.
bool parse_spice_number(const std::string& word, double& value);

}  // namespace tla::rc
