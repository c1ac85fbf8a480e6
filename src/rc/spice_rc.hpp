// RC tree as SPICE R and C lines
#pragma once
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "rc/tree.hpp"

namespace tla::rc {

// `tla spice` writes NAME.sp in these node names and `tla prove` asks ngspice for each sink by them, so both
// use this one mapping. The driver is always node in, which the proof deck drives. A plain lower-case pin name
// stays, and an internal node NET<delimiter><digits> becomes n<digits>. Every other name is escaped behind p__
// (a pin) or i__ (an internal node), each character other than a-z and 0-9 written as _ and two hex digits, so
// s[1] becomes p__s_5b1_5d. Only escaped names hold a double underscore, so two names never meet in one node.
std::string spice_pin_node(const std::string& pin);
std::string spice_node(const Tree& tree, int k);

// Refuse shared node names
std::vector<std::string> spice_nodes(const Tree& tree);

std::string write_spice(const Tree& tree, const std::string& origin);

// Read a written file back
struct SpiceRc {
  std::map<std::pair<std::string, std::string>, double> r_ohm;
  std::map<std::string, double> c_ff;
};
SpiceRc read_spice_rc(const std::string& text, const std::string& file);
bool parse_spice_number(const std::string& word, double& value);

}  // namespace tla::rc
