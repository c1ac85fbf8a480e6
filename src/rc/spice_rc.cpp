// RC tree as SPICE R and C lines
#include "rc/spice_rc.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <sstream>
#include <unordered_map>

#include "util/csv.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

namespace tla::rc {

namespace {

bool lower_or_digit(char c) { return (c >= 'a' && c <= 'z') || (c >= '0' && c <= '9'); }

bool all_digits(const std::string& text, size_t from) {
  return text.size() > from && std::all_of(text.begin() + from, text.end(), [](char c) { return c >= '0' && c <= '9'; });
}

std::string escaped(const char* prefix, const std::string& name) {
  static const char hex[] = "0123456789abcdef";
  std::string out = prefix;
  for (const char c : name) {
    if (lower_or_digit(c)) {
      out += c;
    } else {
      const auto byte = static_cast<unsigned char>(c);
      out += '_';
      out += hex[byte >> 4];
      out += hex[byte & 15];
    }
  }
  return out;
}

// Shorten NET<delimiter><digits> to n<digits>
std::string internal_short(const Tree& tree, const std::string& name) {
  const size_t cut = tree.name.size();
  if (name.size() <= cut + 1 || name.compare(0, cut, tree.name) != 0) return "";
  const char delimiter = name[cut];
  if (std::isalnum(static_cast<unsigned char>(delimiter)) || delimiter == '_' || !all_digits(name, cut + 1)) return "";
  return "n" + name.substr(cut + 1);
}

}  // namespace

std::string spice_pin_node(const std::string& pin) {
  const bool plain = !pin.empty() && pin[0] >= 'a' && pin[0] <= 'z' &&
                     std::all_of(pin.begin(), pin.end(), [](char c) { return lower_or_digit(c) || c == '_'; }) &&
                     pin.find("__") == std::string::npos && pin != "in" && pin != "gnd" && !(pin[0] == 'n' && all_digits(pin, 1));
  return plain ? pin : escaped("p__", pin);
}

std::string spice_node(const Tree& tree, int k) {
  if (k == 0) return "in";
  const Node& node = tree.nodes[k];
  if (node.is_sink) return spice_pin_node(node.name);
  const std::string internal = internal_short(tree, node.name);
  return internal.empty() ? escaped("i__", node.name) : internal;
}

std::vector<std::string> spice_nodes(const Tree& tree) {
  std::vector<std::string> out(tree.nodes.size());
  std::unordered_map<std::string, int> owner;
  owner.reserve(tree.nodes.size());
  for (size_t k = 0; k < tree.nodes.size(); ++k) {
    out[k] = spice_node(tree, static_cast<int>(k));
    const auto [it, fresh] = owner.try_emplace(out[k], static_cast<int>(k));
    if (!fresh)
      throw InputError(tree.file.empty() ? tree.name : tree.file, tree.line,
                       "net " + tree.name + ": nodes " + tree.nodes[it->second].name + " and " + tree.nodes[k].name +
                           " would both be SPICE node " + out[k]);
  }
  return out;
}

std::string write_spice(const Tree& tree, const std::string& origin) {
  const auto node = spice_nodes(tree);
  const auto sinks = tree.sinks();
  std::ostringstream o;
  o << "* " << tree.name << ": RC tree, " << origin << "\n";
  o << "* driver " << node[0] << "; sinks";
  for (int s : sinks) o << " " << node[s];
  o << "\n";

  // Name the renamed pins
  if (tree.nodes[0].name != node[0]) o << "* driver " << tree.nodes[0].name << " is node " << node[0] << "\n";
  for (int s : sinks)
    if (tree.nodes[s].name != node[s]) o << "* sink " << tree.nodes[s].name << " is node " << node[s] << "\n";

  // Write the resistors and capacitors
  for (size_t k = 1; k < tree.nodes.size(); ++k)
    o << "R" << k << " " << node[tree.nodes[k].parent] << " " << node[k] << " " << format_exact(tree.nodes[k].r_parent_ohm) << "\n";
  for (size_t k = 0; k < tree.nodes.size(); ++k)
    if (tree.nodes[k].c_wire_ff > 0) o << "C" << k << " " << node[k] << " 0 " << format_exact(tree.nodes[k].c_wire_ff) << "f\n";
  for (int s : sinks) o << "Cl_" << node[s] << " " << node[s] << " 0 " << format_exact(tree.nodes[s].c_pin_ff) << "f\n";
  return o.str();
}

bool parse_spice_number(const std::string& word, double& value) {
  if (word.empty()) return false;
  char* end = nullptr;
  const double v = std::strtod(word.c_str(), &end);
  if (end == word.c_str()) return false;

  // Scale by the suffix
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
    const auto w = words_of(line);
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
