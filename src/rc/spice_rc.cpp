#include "rc/spice_rc.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <sstream>

#include "util/csv.hpp"
#include "util/error.hpp"

namespace tla::rc {

std::string spice_node(const Tree& tree, int k) {
  const std::string& name = tree.nodes[k].name;
  const std::string prefix = tree.name + ":";
  if (name.compare(0, prefix.size(), prefix) == 0) return "n" + name.substr(prefix.size());
  std::string out = name;
  for (char& c : out)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') c = '_';
  return out;
}

std::string write_spice(const Tree& tree, const std::string& origin) {
  std::ostringstream o;
  o << "* " << tree.name << ": RC tree, " << origin << "\n";
  o << "* driver " << spice_node(tree, 0) << "; sinks";
  for (int s : tree.sinks()) o << " " << spice_node(tree, s);
  o << "\n";
  for (size_t k = 1; k < tree.nodes.size(); ++k)
    o << "R" << k << " " << spice_node(tree, tree.nodes[k].parent) << " " << spice_node(tree, static_cast<int>(k))
      << " " << format_number(tree.nodes[k].r_parent_ohm) << "\n";
  for (size_t k = 0; k < tree.nodes.size(); ++k)
    if (tree.nodes[k].c_wire_ff > 0)
      o << "C" << k << " " << spice_node(tree, static_cast<int>(k)) << " 0 " << format_number(tree.nodes[k].c_wire_ff) << "f\n";
  for (int s : tree.sinks())
    o << "Cl_" << spice_node(tree, s) << " " << spice_node(tree, s) << " 0 " << format_number(tree.nodes[s].c_pin_ff) << "f\n";
  return o.str();
}

bool parse_spice_number(const std::string& word, double& value) {
  if (word.empty()) return false;
  char* end = nullptr;
  const double v = std::strtod(word.c_str(), &end);
  if (end == word.c_str()) return false;
  std::string suffix(end);
  std::transform(suffix.begin(), suffix.end(), suffix.begin(), [](unsigned char c) { return std::tolower(c); });
  static const std::pair<const char*, double> scales[] = {{"meg", 1e6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9},
                                                         {"u", 1e-6},   {"m", 1e-3},  {"k", 1e3},   {"g", 1e9},
                                                         {"t", 1e12}};
  double scale = 1;
  if (!suffix.empty()) {
    bool found = false;
    for (const auto& [s, f] : scales)
      if (suffix == s) {
        scale = f;
        found = true;
        break;
      }
    if (!found) return false;
  }
  value = v * scale;
  return true;
}

SpiceRc read_spice_rc(const std::string& text, const std::string& file) {
  SpiceRc out;
  std::istringstream in(text);
  std::string line;
  long n = 0;
  while (std::getline(in, line)) {
    ++n;
    std::istringstream ws(line);
    std::vector<std::string> w;
    for (std::string t; ws >> t;) w.push_back(t);
    if (w.empty() || w[0][0] == '*') continue;
    const char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(w[0][0])));
    if ((kind != 'r' && kind != 'c') || w.size() != 4) throw InputError(file, n, "not a two-terminal R or C line");
    double v = 0;
    if (!parse_spice_number(w[3], v)) throw InputError(file, n, "garbled value '" + w[3] + "'");
    if (kind == 'r') {
      out.r_ohm[std::minmax(w[1], w[2])] += v;
    } else {
      if (w[2] != "0") throw InputError(file, n, "a capacitor not to ground");
      out.c_ff[w[1]] += v * 1e15;
    }
  }
  return out;
}

}  // namespace tla::rc
