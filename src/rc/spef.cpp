#include "rc/spef.hpp"

#include <fstream>
#include <map>
#include <memory>
#include <set>
#include <sstream>

#include "util/csv.hpp"
#include "util/error.hpp"

namespace tla::rc {

std::string write_spef(const Tree& tree, const SpefDriver& driver, const std::string& program) {
  std::ostringstream o;
  o << "*SPEF \"IEEE 1481-1998\"\n"
    << "*DESIGN \"" << tree.name << "\"\n"
    << "*DATE \"none\"\n"
    << "*VENDOR \"TopologyLoadAudit\"\n"
    << "*PROGRAM \"" << program << "\"\n"
    << "*VERSION \"1\"\n"
    << "*DESIGN_FLOW \"NAME_SCOPE LOCAL\" \"PIN_CAP NONE\"\n"
    << "*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n"
    << "*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n";
  const auto sinks = tree.sinks();
  const auto name = [&](int k) { return k == 0 ? driver.name : tree.nodes[k].name; };
  o << "*PORTS\n";
  if (!driver.instance) o << driver.name << " I\n";
  for (int s : sinks) o << tree.nodes[s].name << " O\n";
  o << "\n*D_NET " << tree.name << " " << format_number(tree.c_wire_total_ff()) << "\n";
  o << "*CONN\n";
  o << (driver.instance ? "*I " : "*P ") << driver.name << (driver.instance ? " O\n" : " I\n");
  for (int s : sinks) o << "*P " << tree.nodes[s].name << " O *L " << format_number(tree.nodes[s].c_pin_ff) << "\n";
  o << "*CAP\n";
  int id = 0;
  for (size_t k = 0; k < tree.nodes.size(); ++k)
    if (tree.nodes[k].c_wire_ff > 0)
      o << ++id << " " << name(static_cast<int>(k)) << " " << format_number(tree.nodes[k].c_wire_ff) << "\n";
  o << "*RES\n";
  id = 0;
  for (size_t k = 1; k < tree.nodes.size(); ++k)
    o << ++id << " " << name(tree.nodes[k].parent) << " " << name(static_cast<int>(k)) << " "
      << format_number(tree.nodes[k].r_parent_ohm) << "\n";
  o << "*END\n";
  return o.str();
}

namespace {

std::vector<std::string> tokens(const std::string& line) {
  std::vector<std::string> out;
  std::istringstream in(line);
  std::string w;
  while (in >> w) out.push_back(w);
  return out;
}

double unit_scale(const std::string& key, const std::string& unit, const std::string& file, long line) {
  static const std::map<std::string, std::map<std::string, double>> units = {
      // time to ps, capacitance to fF, resistance to ohm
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

struct Net {
  std::unique_ptr<TreeBuilder> builder;
  std::set<std::string> pins;  // names listed in *CONN
  std::string name;
};

}  // namespace

std::vector<Tree> read_spef(const std::string& text, const std::string& file) {
  std::istringstream in(text);
  std::string raw;
  long n = 0;
  double c_scale = 0, r_scale = 0;
  bool t_unit = false;
  std::map<std::string, std::string> name_map;
  std::string section;  // current section keyword
  std::unique_ptr<Net> net;
  std::vector<Tree> trees;
  bool ended = false;
  char delimiter = ':';

  const auto mapped = [&](const std::string& w) -> std::string {
    if (w.size() > 1 && w[0] == '*') {
      // A name-map index, possibly with a pin suffix (*12:3).
      const auto colon = w.find(delimiter);
      const std::string key = w.substr(0, colon);
      const auto it = name_map.find(key);
      if (it == name_map.end()) throw InputError(file, n, "name-map index " + key + " is not in *NAME_MAP");
      return it->second + (colon == std::string::npos ? "" : w.substr(colon));
    }
    return w;
  };
  const auto value = [&](const std::string& w, double scale, const char* what) {
    double v = 0;
    if (!parse_number(w, v)) throw InputError(file, n, std::string("garbled ") + what + " value '" + w + "'");
    return v * scale;
  };
  // A node name in *CAP or *RES must be a *CONN pin or an internal node NET<delimiter>k of this net.
  const auto node_name = [&](const std::string& w) {
    const std::string name = mapped(w);
    if (net->pins.count(name)) return name;
    const std::string prefix = net->name + delimiter;
    if (name.compare(0, prefix.size(), prefix) == 0 && name.size() > prefix.size()) return name;
    throw InputError(file, n, "net " + net->name + ": node " + name + " is neither a *CONN pin nor an internal node of the net");
  };
  const auto finish = [&]() {
    if (!net) return;
    trees.push_back(net->builder->build());
    net.reset();
  };

  while (std::getline(in, raw)) {
    ++n;
    if (const auto c = raw.find("//"); c != std::string::npos) raw.erase(c);
    const auto w = tokens(raw);
    if (w.empty()) continue;
    if (ended && w[0] != "*D_NET") throw InputError(file, n, "text after *END of net");
    const std::string& k = w[0];
    if (k == "*SPEF" || k == "*DESIGN" || k == "*DATE" || k == "*VENDOR" || k == "*PROGRAM" ||
        k == "*VERSION" || k == "*DESIGN_FLOW" || k == "*DIVIDER" || k == "*BUS_DELIMITER") {
      if (w.size() < 2) throw InputError(file, n, k + " without a value");
      continue;
    }
    if (k == "*DELIMITER") {
      if (w.size() != 2 || w[1].size() != 1) throw InputError(file, n, "garbled *DELIMITER");
      delimiter = w[1][0];
      continue;
    }
    if (k == "*T_UNIT" || k == "*C_UNIT" || k == "*R_UNIT" || k == "*L_UNIT") {
      if (w.size() != 3) throw InputError(file, n, "garbled " + k);
      double mult = 0;
      if (!parse_number(w[1], mult) || mult <= 0) throw InputError(file, n, "garbled " + k + " multiplier");
      const double s = mult * unit_scale(k, w[2], file, n);
      if (k == "*C_UNIT") c_scale = s;
      if (k == "*R_UNIT") r_scale = s;
      if (k == "*T_UNIT") t_unit = true;
      continue;
    }
    if (k == "*NAME_MAP" || k == "*PORTS") {
      section = k;
      continue;
    }
    if (k == "*D_NET") {
      if (!t_unit || c_scale == 0 || r_scale == 0)
        throw InputError(file, n, "*D_NET before *T_UNIT, *C_UNIT and *R_UNIT");
      if (net) throw InputError(file, n, "*D_NET inside net " + net->name + " (no *END)");
      if (w.size() != 3) throw InputError(file, n, "garbled *D_NET line");
      value(w[2], c_scale, "*D_NET total capacitance");
      net = std::make_unique<Net>();
      net->name = mapped(w[1]);
      net->builder = std::make_unique<TreeBuilder>(net->name, file);
      section = k;
      ended = false;
      continue;
    }
    if (k == "*CONN" || k == "*CAP" || k == "*RES") {
      if (!net) throw InputError(file, n, k + " outside a *D_NET");
      section = k;
      continue;
    }
    if (k == "*END") {
      if (!net) throw InputError(file, n, "*END outside a *D_NET");
      finish();
      section.clear();
      ended = true;
      continue;
    }
    if (k == "*P" || k == "*I") {
      if (section != "*CONN") throw InputError(file, n, k + " outside *CONN");
      if (w.size() < 3) throw InputError(file, n, "garbled " + k + " line");
      const std::string pin = mapped(w[1]);
      const std::string& dir = w[2];
      double c_pin = 0;
      for (size_t i = 3; i < w.size(); ++i) {
        if (w[i] == "*L") {
          if (i + 1 >= w.size()) throw InputError(file, n, "*L without a value");
          c_pin = value(w[++i], c_scale, "*L");
        } else if (w[i] == "*C") {
          if (i + 2 >= w.size()) throw InputError(file, n, "*C without two coordinates");
          i += 2;
        } else if (w[i] == "*D") {
          if (i + 1 >= w.size()) throw InputError(file, n, "*D without a cell name");
          ++i;
        } else if (w[i] == "*S") {
          if (i + 2 >= w.size()) throw InputError(file, n, "*S without two values");
          i += 2;
        } else {
          throw InputError(file, n, "garbled " + k + " line: '" + w[i] + "'");
        }
      }
      if (k == "*I" && pin.find(delimiter) == std::string::npos)
        throw InputError(file, n, "*I pin " + pin + " has no instance" + std::string(1, delimiter) + "pin form");
      net->pins.insert(pin);
      // A port that is an input drives the net; an instance pin that is an output drives it.
      const bool drives = (k == "*P" && dir == "I") || (k == "*I" && dir == "O");
      const bool loads = (k == "*P" && dir == "O") || (k == "*I" && dir == "I");
      if (drives) {
        if (c_pin != 0) throw InputError(file, n, "the driver " + pin + " carries *L");
        net->builder->driver(pin, n);
      } else if (loads) {
        net->builder->sink(pin, c_pin, n);
      } else {
        throw InputError(file, n, "pin " + pin + ": direction '" + dir + "' is neither a driver nor a load");
      }
      continue;
    }
    if (k[0] == '*' && section != "*NAME_MAP")
      throw InputError(file, n, "unknown or unsupported keyword " + k);
    if (section == "*NAME_MAP") {
      if (w.size() != 2 || w[0][0] != '*') throw InputError(file, n, "garbled *NAME_MAP line");
      name_map[w[0]] = w[1];
      continue;
    }
    if (section == "*PORTS") {
      if (w.size() < 2) throw InputError(file, n, "garbled *PORTS line");
      continue;
    }
    if (section == "*CAP") {
      if (w.size() == 4) throw InputError(file, n, "net " + net->name + ": a coupling capacitor (only ground capacitance is read)");
      if (w.size() != 3) throw InputError(file, n, "garbled *CAP line");
      const std::string node = node_name(w[1]);
      net->builder->capacitor(node, value(w[2], c_scale, "*CAP"), n);
      continue;
    }
    if (section == "*RES") {
      if (w.size() != 4) throw InputError(file, n, "garbled *RES line");
      const std::string a = node_name(w[1]), b = node_name(w[2]);
      net->builder->resistor(a, b, value(w[3], r_scale, "*RES"), n);
      continue;
    }
    throw InputError(file, n, "garbled line outside any section: '" + raw + "'");
  }
  if (net) throw InputError(file, n, "net " + net->name + " has no *END");
  if (trees.empty()) throw InputError(file, n, "no *D_NET in the file");
  return trees;
}

std::vector<Tree> read_spef_file(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, "cannot open the file");
  std::stringstream s;
  s << in.rdbuf();
  return read_spef(s.str(), path);
}

}  // namespace tla::rc
