// SPEF of RC trees
#include "rc/spef.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <string_view>
#include <unordered_map>
#include <unordered_set>

#include "util/csv.hpp"
#include "util/error.hpp"

namespace tla::rc {

namespace {

void write_header(std::ostream& o, const std::string& design, const std::string& program) {
  o << "*SPEF \"IEEE 1481-1998\"\n"
    << "*DESIGN \"" << design << "\"\n"
    << "*DATE \"none\"\n"
    << "*VENDOR \"TopologyLoadAudit\"\n"
    << "*PROGRAM \"" << program << "\"\n"
    << "*VERSION \"1\"\n"
    << "*DESIGN_FLOW \"NAME_SCOPE LOCAL\" \"PIN_CAP NONE\"\n"
    << "*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n"
    << "*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n";
}

bool is_instance_pin(const std::string& name) { return name.find(':') != std::string::npos; }

void write_net(std::ostream& o, const Tree& tree, const SpefDriver& driver, bool instance_sinks = false) {
  const auto sinks = tree.sinks();
  const auto name = [&](int k) -> const std::string& { return k == 0 ? driver.name : tree.nodes[k].name; };
  // Write the total at 12 digits, as the committed cases hold it; readers ignore it.
  o << "\n*D_NET " << tree.name << " " << format_number(tree.drawn_wire_ff >= 0 ? tree.drawn_wire_ff : tree.c_wire_total_ff()) << "\n";
  // Write pins, capacitors, resistors
  o << "*CONN\n";
  o << (driver.instance ? "*I " : "*P ") << driver.name << (driver.instance ? " O\n" : " I\n");
  for (int s : sinks) {
    const bool instance = instance_sinks && is_instance_pin(tree.nodes[s].name);
    o << (instance ? "*I " : "*P ") << tree.nodes[s].name << (instance ? " I" : " O") << " *L "
      << format_exact(tree.nodes[s].c_pin_ff) << "\n";
  }
  o << "*CAP\n";
  int id = 0;
  for (size_t k = 0; k < tree.nodes.size(); ++k)
    if (tree.nodes[k].c_wire_ff > 0)
      o << ++id << " " << name(static_cast<int>(k)) << " " << format_exact(tree.nodes[k].c_wire_ff) << "\n";
  o << "*RES\n";
  id = 0;
  for (size_t k = 1; k < tree.nodes.size(); ++k)
    o << ++id << " " << name(tree.nodes[k].parent) << " " << name(static_cast<int>(k)) << " "
      << format_exact(tree.nodes[k].r_parent_ohm) << "\n";
  o << "*END\n";
}

}  // namespace

std::string write_spef(const Tree& tree, const SpefDriver& driver, const std::string& program) {
  std::ostringstream o;
  write_header(o, tree.name, program);
  o << "*PORTS\n";
  if (!driver.instance) o << driver.name << " I\n";
  for (int s : tree.sinks()) o << tree.nodes[s].name << " O\n";
  write_net(o, tree, driver);
  return o.str();
}

std::string write_spef(const std::vector<Tree>& trees, const std::string& design, const std::string& program) {
  std::ostringstream o;
  write_header(o, design, program);
  o << "*PORTS\n";
  for (const auto& t : trees) {
    if (!is_instance_pin(t.nodes[0].name)) o << t.nodes[0].name << " I\n";
    for (int s : t.sinks())
      if (!is_instance_pin(t.nodes[s].name)) o << t.nodes[s].name << " O\n";
  }
  for (const auto& t : trees) write_net(o, t, {t.nodes[0].name, is_instance_pin(t.nodes[0].name)}, true);
  return o.str();
}

namespace {

double unit_scale(const std::string& key, const std::string& unit, const std::string& file, long line) {
  static const std::map<std::string, std::map<std::string, double>> units = {
      // Scale to ps, fF, ohm
      {"*T_UNIT", {{"NS", 1e3}, {"PS", 1.0}, {"US", 1e6}, {"FS", 1e-3}}},
      {"*C_UNIT", {{"PF", 1e3}, {"FF", 1.0}, {"NF", 1e6}}},
      {"*R_UNIT", {{"OHM", 1.0}, {"KOHM", 1e3}}},
      {"*L_UNIT", {{"HENRY", 1.0}, {"MH", 1e-3}, {"UH", 1e-6}}},
  };
  const auto& table = units.at(key);
  const auto it = table.find(unit);
  if (it == table.end()) throw InputError(file, line, key + ": unknown unit '" + unit + "'");
  return it->second;
}

// Split without copying the words
void split_words(std::string_view line, std::vector<std::string_view>& words) {
  words.clear();
  size_t i = 0;
  while (i < line.size()) {
    while (i < line.size() && (line[i] == ' ' || line[i] == '\t' || line[i] == '\r')) ++i;
    const size_t start = i;
    while (i < line.size() && line[i] != ' ' && line[i] != '\t' && line[i] != '\r') ++i;
    if (i > start) words.push_back(line.substr(start, i - start));
  }
}

// Parse as parse_number does
bool parse_word(std::string_view word, double& value) {
  // Drop a leading +, which strtod takes and from_chars refuses.
  if (!word.empty() && word[0] == '+') {
    word.remove_prefix(1);
    if (!word.empty() && word[0] == '-') return false;
  }
  const auto [end, error] = std::from_chars(word.data(), word.data() + word.size(), value);
  return error == std::errc() && end == word.data() + word.size() && std::isfinite(value);
}

bool is_name_map_index(std::string_view word) {
  if (word.size() < 2 || word[0] != '*') return false;
  return std::all_of(word.begin() + 1, word.end(), [](char c) { return c >= '0' && c <= '9'; });
}

enum class Section { kNone, kNameMap, kPorts, kNet, kConn, kCap, kRes };

struct Net {
  std::unique_ptr<TreeBuilder> builder;
  std::unordered_set<std::string> pins;
  std::string name;
  std::string internal_prefix;
};

}  // namespace

std::vector<Tree> read_spef(const std::string& text, const std::string& file) {
  long n = 0;
  double c_scale = 0, r_scale = 0;
  bool t_unit = false;
  std::unordered_map<std::string, std::string> name_map;
  std::unordered_map<std::string, long> net_lines;
  Section section = Section::kNone;
  std::unique_ptr<Net> net;
  std::vector<Tree> trees;
  bool ended = false;
  char delimiter = ':';
  std::vector<std::string_view> w;

  const auto mapped = [&](std::string_view word) -> std::string {
    // Map an index and suffix
    if (word.size() > 1 && word[0] == '*') {
      const auto colon = word.find(delimiter);
      const std::string key(word.substr(0, colon));
      const auto it = name_map.find(key);
      if (it == name_map.end()) throw InputError(file, n, "name-map index " + key + " is not in *NAME_MAP");
      return colon == std::string_view::npos ? it->second : it->second + std::string(word.substr(colon));
    }
    return std::string(word);
  };
  const auto value = [&](std::string_view word, double scale, const char* what) {
    double v = 0;
    if (!parse_word(word, v)) throw InputError(file, n, std::string("garbled ") + what + " value '" + std::string(word) + "'");
    return v * scale;
  };
  // Refuse other nets' nodes
  const auto node_name = [&](std::string_view word) {
    std::string name = mapped(word);
    if (net->pins.count(name)) return name;
    const std::string& prefix = net->internal_prefix;
    if (name.size() > prefix.size() && name.compare(0, prefix.size(), prefix) == 0) return name;
    throw InputError(file, n, "net " + net->name + ": node " + name + " is neither a *CONN pin nor an internal node of the net");
  };
  // Keep *L, pass the rest
  const auto attributes = [&](const char* entry, size_t from) {
    double c_pin = 0;
    for (size_t i = from; i < w.size(); ++i) {
      if (w[i] == "*L") {
        if (i + 1 >= w.size()) throw InputError(file, n, "*L without a value");
        c_pin = value(w[++i], c_scale, "*L");
      } else if (w[i] == "*C") {
        if (i + 2 >= w.size()) throw InputError(file, n, "*C without two coordinates");
        value(w[i + 1], 1, "*C coordinate");
        value(w[i + 2], 1, "*C coordinate");
        i += 2;
      } else if (w[i] == "*D") {
        if (i + 1 >= w.size() || w[i + 1][0] == '*') throw InputError(file, n, "*D without a cell name");
        ++i;
      } else if (w[i] == "*S") {
        if (i + 2 >= w.size()) throw InputError(file, n, "*S without two values");
        value(w[i + 1], 1, "*S slew");
        value(w[i + 2], 1, "*S slew");
        i += 2;
      } else {
        throw InputError(file, n, std::string("garbled ") + entry + " line: '" + std::string(w[i]) + "'");
      }
    }
    return c_pin;
  };

  size_t at = 0;
  while (at < text.size()) {
    // Take the next line
    size_t end = text.find('\n', at);
    if (end == std::string::npos) end = text.size();
    std::string_view line(text.data() + at, end - at);
    at = end + 1;
    ++n;
    if (const auto c = line.find("//"); c != std::string_view::npos) line = line.substr(0, c);
    split_words(line, w);
    if (w.empty()) continue;
    const std::string_view k = w[0];
    if (ended && k != "*D_NET") throw InputError(file, n, "text after *END of net");

    // Read the header
    if (k == "*SPEF" || k == "*DESIGN" || k == "*DATE" || k == "*VENDOR" || k == "*PROGRAM" ||
        k == "*VERSION" || k == "*DESIGN_FLOW" || k == "*DIVIDER" || k == "*BUS_DELIMITER") {
      if (w.size() < 2) throw InputError(file, n, std::string(k) + " without a value");
      continue;
    }
    if (k == "*DELIMITER") {
      if (w.size() != 2 || w[1].size() != 1) throw InputError(file, n, "garbled *DELIMITER");
      delimiter = w[1][0];
      continue;
    }
    if (k == "*T_UNIT" || k == "*C_UNIT" || k == "*R_UNIT" || k == "*L_UNIT") {
      const std::string key(k);
      if (w.size() != 3) throw InputError(file, n, "garbled " + key);
      double mult = 0;
      if (!parse_word(w[1], mult) || mult <= 0) throw InputError(file, n, "garbled " + key + " multiplier");
      const double s = mult * unit_scale(key, std::string(w[2]), file, n);
      if (k == "*C_UNIT") c_scale = s;
      if (k == "*R_UNIT") r_scale = s;
      if (k == "*T_UNIT") t_unit = true;
      continue;
    }

    // Open *NAME_MAP and *PORTS
    if (k == "*NAME_MAP" || k == "*PORTS") {
      if (net) throw InputError(file, n, std::string(k) + " inside net " + net->name);
      section = k == "*NAME_MAP" ? Section::kNameMap : Section::kPorts;
      continue;
    }

    // Open and close nets
    if (k == "*D_NET") {
      if (!t_unit || c_scale == 0 || r_scale == 0)
        throw InputError(file, n, "*D_NET before *T_UNIT, *C_UNIT and *R_UNIT");
      if (net) throw InputError(file, n, "*D_NET inside net " + net->name + " (no *END)");
      if (w.size() != 3) throw InputError(file, n, "garbled *D_NET line");
      value(w[2], c_scale, "*D_NET total capacitance");
      net = std::make_unique<Net>();
      net->name = mapped(w[1]);
      net->internal_prefix = net->name + delimiter;
      if (const auto [first, fresh] = net_lines.try_emplace(net->name, n); !fresh)
        throw InputError(file, n, "net " + net->name + " is named twice (first at line " + std::to_string(first->second) + ")");
      net->builder = std::make_unique<TreeBuilder>(net->name, file, n);
      section = Section::kNet;
      ended = false;
      continue;
    }
    if (k == "*CONN" || k == "*CAP" || k == "*RES") {
      if (!net) throw InputError(file, n, std::string(k) + " outside a *D_NET");
      section = k == "*CONN" ? Section::kConn : k == "*CAP" ? Section::kCap : Section::kRes;
      continue;
    }
    if (k == "*END") {
      if (!net) throw InputError(file, n, "*END outside a *D_NET");
      trees.push_back(net->builder->build());
      net.reset();
      section = Section::kNone;
      ended = true;
      continue;
    }

    // Read a pin of *CONN
    if (k == "*P" || k == "*I") {
      const std::string entry(k);
      if (section != Section::kConn) throw InputError(file, n, entry + " outside *CONN");
      if (w.size() < 3) throw InputError(file, n, "garbled " + entry + " line");
      const std::string pin = mapped(w[1]);
      const std::string_view dir = w[2];
      const double c_pin = attributes(entry.c_str(), 3);
      if (k == "*I" && pin.find(delimiter) == std::string::npos)
        throw InputError(file, n, "*I pin " + pin + " has no instance" + std::string(1, delimiter) + "pin form");
      net->pins.insert(pin);
      // Take the driving pin
      const bool drives = (k == "*P" && dir == "I") || (k == "*I" && dir == "O");
      const bool loads = (k == "*P" && dir == "O") || (k == "*I" && dir == "I");
      if (drives) {
        if (c_pin != 0) throw InputError(file, n, "the driver " + pin + " carries *L");
        net->builder->driver(pin, n);
      } else if (loads) {
        net->builder->sink(pin, c_pin, n);
      } else {
        throw InputError(file, n, "pin " + pin + ": direction '" + std::string(dir) + "' is neither a driver nor a load");
      }
      continue;
    }

    // Read the section's entries
    if (section == Section::kNameMap) {
      if (w.size() != 2 || !is_name_map_index(w[0])) throw InputError(file, n, "garbled *NAME_MAP line");
      name_map[std::string(w[0])] = std::string(w[1]);
      continue;
    }
    if (section == Section::kPorts) {
      // Check each port
      if (k[0] == '*' && !is_name_map_index(k)) throw InputError(file, n, "unknown or unsupported keyword " + std::string(k));
      if (w.size() < 2) throw InputError(file, n, "garbled *PORTS line");
      mapped(k);
      if (w[1] != "I" && w[1] != "O" && w[1] != "B")
        throw InputError(file, n, "port " + std::string(k) + ": direction '" + std::string(w[1]) + "' is not I, O or B");
      attributes("*PORTS", 2);
      continue;
    }
    if (k[0] == '*') throw InputError(file, n, "unknown or unsupported keyword " + std::string(k));
    if (section == Section::kCap) {
      if (w.size() == 4) throw InputError(file, n, "net " + net->name + ": a coupling capacitor (only ground capacitance is read)");
      if (w.size() != 3) throw InputError(file, n, "garbled *CAP line");
      net->builder->capacitor(node_name(w[1]), value(w[2], c_scale, "*CAP"), n);
      continue;
    }
    if (section == Section::kRes) {
      if (w.size() != 4) throw InputError(file, n, "garbled *RES line");
      const std::string a = node_name(w[1]), b = node_name(w[2]);
      net->builder->resistor(a, b, value(w[3], r_scale, "*RES"), n);
      continue;
    }
    if (section == Section::kConn) throw InputError(file, n, "garbled line in *CONN (not a *P or *I entry)");
    throw InputError(file, n, "garbled line outside any section: '" + std::string(line) + "'");
  }

  // Refuse an unfinished net
  if (net) throw InputError(file, n, "net " + net->name + " has no *END");
  if (trees.empty()) throw InputError(file, n, "no *D_NET in the file");
  return trees;
}

std::vector<Tree> read_spef_file(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw InputError(path, 0, "cannot open the file");
  std::ostringstream text;
  text << in.rdbuf();
  return read_spef(text.str(), path);
}

std::vector<std::string> spef_files(const std::string& folder) {
  namespace fs = std::filesystem;
  std::vector<std::string> out;
  if (!fs::is_directory(folder)) throw InputError(folder, 0, "no such folder of cases");
  for (const auto& e : fs::directory_iterator(folder))
    if (e.path().extension() == ".spef") out.push_back(e.path().string());
  std::sort(out.begin(), out.end());
  if (out.empty()) throw InputError(folder, 0, "no .spef file in the folder");
  return out;
}

std::vector<Tree> read_spef_folder(const std::string& folder) {
  std::vector<Tree> out;
  std::unordered_map<std::string, size_t> by_name;
  for (const auto& path : spef_files(folder)) {
    for (auto& t : read_spef_file(path)) {
      if (const auto [it, fresh] = by_name.try_emplace(t.name, out.size()); !fresh) {
        const Tree& first = out[it->second];
        throw InputError(t.file, t.line, "net " + t.name + " is also in " + first.file + " (line " + std::to_string(first.line) +
                                             "): one net in two files would be counted twice");
      }
      out.push_back(std::move(t));
    }
  }
  return out;
}

}  // namespace tla::rc
