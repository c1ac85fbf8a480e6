// Kit intake
#include "char/kit.hpp"

#include <boost/property_tree/json_parser.hpp>
#include <boost/property_tree/ptree.hpp>
#include <cctype>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

#include "char/catalogue.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

namespace tla::chr {

namespace pt = boost::property_tree;

namespace {

// The kit's corners, each with its model card's and shipped SEQ library's name part
struct CornerFiles {
  const char* corner;
  const char* card;
  const char* library;
};
constexpr CornerFiles kCorners[] = {{"tt", "TT", "TT"}, {"ss", "SS", "SS"}, {"ff", "FF", "FF"}};

// The kit's flavours, each named as its netlist, LEF and cell suffix name it, with its shipped SEQ library's name part
struct FlavourFiles {
  const char* flavour;
  const char* library;
};
constexpr FlavourFiles kFlavours[] = {{"R", "RVT"}, {"L", "LVT"}, {"SL", "SLVT"}};

const FlavourFiles& flavour_files(const std::string& flavour) {
  for (const auto& f : kFlavours)
    if (flavour == f.flavour) return f;
  std::string known;
  for (const auto& f : kFlavours) known += (known.empty() ? "" : ", ") + std::string(f.flavour);
  throw InputError("--flavour", 0, "the kit has no flavour " + flavour + " (its flavours: " + known + ")");
}

const CornerFiles& corner_files(const std::string& corner) {
  for (const auto& c : kCorners)
    if (corner == c.corner) return c;
  std::string known;
  for (const auto& c : kCorners) known += (known.empty() ? "" : ", ") + std::string(c.corner);
  throw InputError("--corner", 0, "the kit has no corner " + corner + " (its corners: " + known + ")");
}

}  // namespace

const std::vector<std::string>& kit_corners() {
  static const std::vector<std::string> names = [] {
    std::vector<std::string> out;
    for (const auto& c : kCorners) out.push_back(c.corner);
    return out;
  }();
  return names;
}

const std::vector<std::string>& kit_flavours() {
  static const std::vector<std::string> names = [] {
    std::vector<std::string> out;
    for (const auto& f : kFlavours) out.push_back(f.flavour);
    return out;
  }();
  return names;
}

std::string flavour_suffix(const std::string& flavour) { return std::string("_ASAP7_75t_") + flavour_files(flavour).flavour; }

std::string flavour_netlist(const std::string& flavour) {
  return std::string("$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_") + flavour_files(flavour).flavour + ".sp";
}

KitSet kit_set(const std::string& flavour, const std::string& corner) {
  const auto& f = flavour_files(flavour);
  const auto& c = corner_files(corner);
  KitSet set;
  set.flavour = flavour;
  set.corner = corner;
  set.netlist = expand_env(flavour_netlist(flavour), "netlist");
  set.lef = expand_env(std::string("$FLOW_HOME/platforms/asap7/lef/asap7sc7p5t_28_") + f.flavour + "_1x_220121a.lef", "lef");
  set.suffix = flavour_suffix(flavour);
  set.models = expand_env(std::string("$PDK_ROOT/asap7/models/ngspice/7nm_") + c.card + ".pm", "models");
  set.shipped = expand_env(std::string("$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_") + f.library + "_" + c.library +
                               "_nldm_220123.lib",
                           "shipped");
  return set;
}

KitSet kit_set(const std::string& corner) { return kit_set("R", corner); }

std::string KitSet::header_file() const { return flavour == "R" ? "header.json" : "header_" + flavour + ".json"; }

std::string KitSet::absent_file() const { return flavour == "R" ? "absent.txt" : "absent_" + flavour + ".txt"; }

// Give each run one thread, because ngspice would otherwise spread device evaluation over every core.
std::string spiceinit() { return "osdi " + expand_env("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi", "osdi") + "\nset num_threads=1\n"; }

const std::vector<std::string> kHeaderAttributes = {
    "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature"};

namespace {

struct Line {
  std::string text;
  long number;
};

// Join '+' continuations
std::vector<Line> logical_lines(const std::string& text) {
  std::vector<Line> out;
  std::istringstream in(text);
  std::string line;
  long n = 0;
  while (std::getline(in, line)) {
    ++n;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (!line.empty() && line[0] == '+' && !out.empty()) {
      out.back().text += " " + line.substr(1);
      continue;
    }
    out.push_back({line, n});
  }
  return out;
}

struct Block {
  std::vector<Line> lines;
};

std::map<std::string, Block> blocks_of(const std::vector<Line>& lines) {
  std::map<std::string, Block> out;
  std::string current;
  for (const auto& l : lines) {
    const std::string low = lower_case(l.text);
    if (low.rfind(".subckt", 0) == 0) {
      const auto w = words_of(l.text);
      if (w.size() < 2) continue;
      current = w[1];
      out[current].lines = {l};
    } else if (!current.empty()) {
      out[current].lines.push_back(l);
      if (low.rfind(".ends", 0) == 0) current.clear();
    }
  }
  return out;
}

std::string strip_semicolon(std::string v) {
  while (!v.empty() && (v.back() == ';' || v.back() == ' ')) v.pop_back();
  if (v.size() >= 2 && v.front() == '"' && v.back() == '"') v = v.substr(1, v.size() - 2);
  return v;
}

}  // namespace

std::map<std::string, std::vector<std::string>> subckt_ports(const std::string& netlist_text) {
  std::map<std::string, std::vector<std::string>> out;
  for (const auto& l : logical_lines(netlist_text)) {
    if (lower_case(l.text).rfind(".subckt", 0) != 0) continue;
    auto w = words_of(l.text);
    if (w.size() < 2) continue;
    out[w[1]] = std::vector<std::string>(w.begin() + 2, w.end());
  }
  return out;
}

std::string prepare_cell(const std::string& netlist_text, const std::string& netlist_path, const std::string& cell) {
  const auto lines = logical_lines(netlist_text);
  const auto blocks = blocks_of(lines);
  const auto it = blocks.find(cell);
  if (it == blocks.end()) throw InputError(netlist_path, 0, "no .subckt " + cell);

  // Collect the block's PM_ subckts
  const std::string prefix = "PM_" + cell + "%";
  std::vector<std::string> used;
  std::set<std::string> seen;
  for (const auto& l : it->second.lines) {
    if (l.text.empty() || (l.text[0] != 'x' && l.text[0] != 'X')) continue;
    const auto w = words_of(l.text);
    std::string model;
    for (const auto& word : w)
      if (word[0] != '$') model = word;
    if (model.rfind("PM_", 0) != 0) continue;
    if (model.rfind(prefix, 0) != 0) throw InputError(netlist_path, l.number, "instance of another cell's subckt " + model);
    if (seen.insert(model).second) used.push_back(model);
  }

  // Rename devices and raise straps
  std::ostringstream out;
  out << "* " << cell << ": kit block and its parasitic subckts from " << netlist_path << ", prepared by tla intake\n"
      << "* (MOS devices renamed N*, W= dropped, 1e-5 ohm straps raised to 1e-2 ohm)\n";
  static const std::regex width(R"(\s[Ww]=\S+)");
  static const std::regex strap(R"(^([Rr]\S*\s+\S+\s+\S+\s+)1e-05(\s.*)?$)");
  const auto emit = [&](const Block& b) {
    for (const auto& l : b.lines) {
      std::string t = l.text;
      std::smatch m;
      if (!t.empty() && (t[0] == 'M' || t[0] == 'm')) t = "N" + std::regex_replace(t, width, "");
      else if (std::regex_match(t, m, strap)) t = m[1].str() + "1e-2" + m[2].str();
      // Refuse a device ngspice lacks
      const char kind = t.empty() ? '*' : static_cast<char>(std::tolower(static_cast<unsigned char>(t[0])));
      if (kind != '*' && kind != '.' && kind != 'n' && kind != 'r' && kind != 'c' && kind != 'x')
        throw InputError(netlist_path, l.number, "unexpected line in " + cell + " after preparation: " + t.substr(0, 60));
      out << t << "\n";
    }
    out << "\n";
  };

  // Write subckts, then the block
  for (const auto& name : used) {
    const auto b = blocks.find(name);
    if (b == blocks.end()) throw InputError(netlist_path, 0, cell + " instantiates " + name + ", which the file lacks");
    emit(b->second);
  }
  emit(it->second);
  return out.str();
}

double ShippedHeader::number(const std::string& attribute) const {
  const auto it = simple.find(attribute);
  if (it == simple.end()) throw InputError(path, library_line, "the header has no " + attribute);
  double v = 0;
  const auto line = lines.find(attribute);
  if (!parse_number(it->second, v))
    throw InputError(path, line == lines.end() ? 0 : line->second, attribute + " is not a number: " + it->second);
  return v;
}

double ShippedHeader::max_capacitance_of(const std::string& cell, const std::string& pin, const std::string& file) const {
  const auto it = max_capacitance.find(cell);
  if (it == max_capacitance.end() || !it->second.count(pin)) throw InputError(file, 0, "no max_capacitance of " + cell + "/" + pin);
  return it->second.at(pin);
}

void check_header(const ShippedHeader& h, const std::string& file) {
  const auto line_of = [&](const std::string& attribute) {
    const auto it = h.lines.find(attribute);
    return it == h.lines.end() ? 0L : it->second;
  };
  const auto value = [&](const std::string& attribute) {
    const auto it = h.simple.find(attribute);
    if (it == h.simple.end()) throw InputError(file, h.library_line, "the header has no " + attribute);
    double v = 0;
    if (!parse_number(it->second, v)) throw InputError(file, line_of(attribute), attribute + " is not a number: '" + it->second + "'");
    return v;
  };

  // Check the thresholds
  for (const char* attribute : {"input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                                "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"}) {
    const double v = value(attribute);
    if (!(v > 0 && v < 100))
      throw InputError(file, line_of(attribute), std::string(attribute) + " " + format_number(v) + ": a threshold must lie between 0 and 100 %");
  }
  for (const char* edge : {"rise", "fall"}) {
    const std::string lower = std::string("slew_lower_threshold_pct_") + edge, upper = std::string("slew_upper_threshold_pct_") + edge;
    if (!(value(lower) < value(upper)))
      throw InputError(file, line_of(lower), lower + " " + format_number(value(lower)) + " is not under " + upper + " " +
                                                 format_number(value(upper)));
  }

  // Check derate, supply, process, temperature
  const double derate = value("slew_derate_from_library");
  if (!(derate > 0 && derate <= 1))
    throw InputError(file, line_of("slew_derate_from_library"),
                     "slew_derate_from_library " + format_number(derate) + ": a derate must lie over 0 and at most 1");
  const double vdd = value("nom_voltage");
  if (!(vdd >= kKitVoltageMin && vdd <= kKitVoltageMax))
    throw InputError(file, line_of("nom_voltage"), "nom_voltage " + format_number(vdd) + " V lies outside the kit's supplies, " +
                                                       format_number(kKitVoltageMin) + " to " + format_number(kKitVoltageMax) + " V");
  value("nom_process");
  value("nom_temperature");
}

ShippedHeader read_shipped_header(const std::string& path, const std::vector<std::string>& cells) {
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, "cannot open the shipped library");
  ShippedHeader h;
  h.path = path;
  static const std::regex simple(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*:\s*(.*?)\s*;\s*$)");
  static const std::regex complex_attr(R"(^\s*([A-Za-z_]+)\s*\(\s*([^)]*?)\s*\)\s*;\s*$)");
  static const std::regex group(R"(^\s*([A-Za-z_]+)\s*\(\s*([^)]*?)\s*\)\s*\{)");
  std::string line;
  long n = 0;
  int depth = 0;
  bool in_header = true;
  std::string cell, pin;
  int cell_depth = -1, pin_depth = -1;
  const std::set<std::string> wanted(cells.begin(), cells.end());
  std::set<std::string> found;

  // Read attributes and max_capacitance
  while (std::getline(in, line)) {
    ++n;
    std::smatch m;
    const int before = depth;
    if (std::regex_search(line, m, group)) {
      const std::string kind = m[1], name = m[2];
      if (kind == "library") {
        h.library = name;
        h.library_line = n;
      }
      if (kind == "cell") {
        in_header = false;
        if (wanted.count(name)) {
          cell = name;
          cell_depth = before + 1;
          found.insert(name);
        }
      }
      if (kind == "pin" && !cell.empty() && before == cell_depth) {
        pin = name;
        pin_depth = before + 1;
      }
    } else if (before == 1 && in_header && std::regex_match(line, m, simple)) {
      h.simple[m[1]] = strip_semicolon(m[2]);
      h.lines[m[1]] = n;
      if (h.simple[m[1]].find('"') != std::string::npos) throw InputError(path, n, "a value with an unbalanced quote: " + std::string(m[2]));
    } else if (before == 1 && in_header && std::regex_match(line, m, complex_attr)) {
      if (m[1] == "capacitive_load_unit") h.capacitive_load_unit = m[2];
      if (m[1] == "voltage_map") {
        const std::string v = m[2];
        const auto comma = v.find(',');
        if (comma == std::string::npos) throw InputError(path, n, "garbled voltage_map");
        auto trim = [](std::string s) {
          while (!s.empty() && s.front() == ' ') s.erase(0, 1);
          while (!s.empty() && s.back() == ' ') s.pop_back();
          return s;
        };
        h.voltage_map.emplace_back(trim(v.substr(0, comma)), trim(v.substr(comma + 1)));
      }
    } else if (!pin.empty() && before == pin_depth && std::regex_match(line, m, simple) && m[1] == "max_capacitance") {
      double v = 0;
      if (!parse_number(strip_semicolon(m[2]), v)) throw InputError(path, n, "garbled max_capacitance");
      h.max_capacitance[cell][pin] = v;
    }

    // Track the group depth
    for (char c : line) {
      if (c == '{') ++depth;
      if (c == '}') --depth;
    }
    if (!pin.empty() && depth < pin_depth) pin.clear();
    if (!cell.empty() && depth < cell_depth) cell.clear();
  }

  // Refuse a missing part
  if (h.library.empty()) throw InputError(path, 0, "no library group");
  for (const auto& a : kHeaderAttributes)
    if (!h.simple.count(a)) throw InputError(path, h.library_line, "the header has no " + a);
  if (h.capacitive_load_unit.empty()) throw InputError(path, h.library_line, "the header has no capacitive_load_unit");
  check_header(h, path);
  for (const auto& c : cells)
    if (!found.count(c)) throw InputError(path, 0, "no cell " + c + " in the shipped library");
  return h;
}

double lef_area(const std::string& lef_text, const std::string& lef_path, const std::string& cell) {
  const auto start = lef_text.find("MACRO " + cell + "\n");
  if (start == std::string::npos) throw InputError(lef_path, 0, "no MACRO " + cell);
  const auto end = lef_text.find("END " + cell, start);
  const std::string body = lef_text.substr(start, end == std::string::npos ? std::string::npos : end - start);
  static const std::regex size(R"(SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;)");
  std::smatch m;
  double w = 0, h = 0;
  if (!std::regex_search(body, m, size) || !parse_number(m[1], w) || !parse_number(m[2], h) || w <= 0 || h <= 0)
    throw InputError(lef_path, 0, "MACRO " + cell + " has no readable SIZE");
  return w * h;
}

void write_header_json(const std::string& path, const ShippedHeader& h, const std::map<std::string, double>& area_um2) {
  pt::ptree root;
  root.put("source", h.path);
  root.put("library", h.library);
  for (const auto& a : kHeaderAttributes) root.put(pt::ptree::path_type("attributes/" + a, '/'), h.simple.at(a));
  root.put("capacitive_load_unit", h.capacitive_load_unit);
  pt::ptree vmap;
  for (const auto& [name, value] : h.voltage_map) {
    pt::ptree e;
    e.put("name", name);
    e.put("value", value);
    vmap.push_back({"", e});
  }
  root.add_child("voltage_map", vmap);
  for (const auto& [cell, pins] : h.max_capacitance)
    for (const auto& [pin, cap] : pins) root.put(pt::ptree::path_type("cells/" + cell + "/max_capacitance/" + pin, '/'), cap);
  for (const auto& [cell, area] : area_um2) root.put(pt::ptree::path_type("cells/" + cell + "/area", '/'), area);
  std::ostringstream o;
  pt::write_json(o, root);
  std::ofstream out(path);
  if (!(out << o.str())) throw RunError("cannot write " + path);
}

ShippedHeader read_header_json(const std::string& path, std::map<std::string, double>& area_um2) {
  pt::ptree root;
  try {
    pt::read_json(path, root);
  } catch (const pt::json_parser_error& e) {
    throw InputError(path, static_cast<long>(e.line()), e.message());
  }
  ShippedHeader h;
  h.path = root.get<std::string>("source", "");
  h.library = root.get<std::string>("library", "");
  for (const auto& a : kHeaderAttributes) {
    const auto v = root.get_optional<std::string>(pt::ptree::path_type("attributes/" + a, '/'));
    if (!v) throw InputError(path, 0, "no attribute " + a + " (run tla intake)");
    h.simple[a] = *v;
  }
  h.capacitive_load_unit = root.get<std::string>("capacitive_load_unit", "");
  if (h.capacitive_load_unit.empty()) throw InputError(path, 0, "no capacitive_load_unit");
  for (const auto& [k, e] : root.get_child("voltage_map")) h.voltage_map.emplace_back(e.get<std::string>("name"), e.get<std::string>("value"));
  if (const auto cells = root.get_child_optional("cells")) {
    for (const auto& [cell, node] : *cells) {
      if (const auto caps = node.get_child_optional("max_capacitance"))
        for (const auto& [pin, v] : *caps) h.max_capacitance[cell][pin] = v.get_value<double>();
      if (const auto a = node.get_optional<double>("area")) area_um2[cell] = *a;
    }
  }
  check_header(h, path);
  return h;
}

}  // namespace tla::chr
