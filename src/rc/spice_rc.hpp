#pragma once
// RC tree as SPICE R and C lines
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "rc/tree.hpp"

namespace tla::rc {

// `tla spice` writes NAME.sp in these node names and `tla prove` asks ngspice for each sink by them, so both
// use this one mapping. The driver is always node in, which the proof deck drives. A pin keeps its name when
// the name is lower-case letters, digits and single underscores starting with a letter, and is not in, gnd or
// n followed by digits. An internal node NET<delimiter><digits> becomes n<digits>. Every other name is escaped
// behind p__ (a pin) or i__ (an internal node), each character other than a-z and 0-9 written as _ and two hex
// digits, so s[1] becomes p__s_5b1_5d. Only escaped names hold a double underscore, so two names never meet in
// one node.
std::string spice_pin_node(const std::string& pin);
std::string spice_node(const Tree& tree, int k);

// The SPICE node of every node of a tree, by index. Two nodes that would still share one (internal nodes
// written with two delimiters) are refused with the tree's file and line.
std::vector<std::string> spice_nodes(const Tree& tree);

// R in ohm, wire C as C<k>, sink pin C as Cl_<sink>, capacitances with the f suffix; values as format_exact
// writes them.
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
