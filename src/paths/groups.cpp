// Path groups of paths_groups
#include "paths/groups.hpp"

#include <filesystem>
#include <fstream>
#include <tuple>

#include "util/csv.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

namespace fs = std::filesystem;

namespace tla::paths {

namespace {

bool plain_name(const std::string& name) {
  if (name.empty()) return false;
  for (const char c : name)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') return false;
  return true;
}

}  // namespace

std::string cell_base(const std::string& cell, const std::string& suffix) {
  if (suffix.empty() || cell.size() <= suffix.size() || cell.compare(cell.size() - suffix.size(), suffix.size(), suffix) != 0)
    throw InputError("catalogue", 0, "cell " + cell + " is not named with the set's suffix " + suffix);
  return cell.substr(0, cell.size() - suffix.size());
}

std::vector<Group> read_groups(const std::string& path) {
  const CsvTable t = read_csv(path);
  std::vector<Group> out;
  std::set<std::string> names;
  for (size_t i = 0; i < t.rows.size(); ++i) {
    Group g;
    g.file = path;
    g.line = t.lines[i];
    g.name = t.cell(i, "group");
    g.top = t.cell(i, "top");
    if (!plain_name(g.name) || !plain_name(g.top)) throw InputError(path, g.line, "a group and its top must be plain names");
    if (!names.insert(g.name).second) throw InputError(path, g.line, "group " + g.name + " is listed twice");
    const double seed = t.number(i, "seed");
    if (!(seed >= 1) || seed != static_cast<double>(static_cast<std::uint64_t>(seed)))
      throw InputError(path, g.line, "the seed of group " + g.name + " must be a whole number from 1");
    g.seed = static_cast<std::uint64_t>(seed);
    out.push_back(g);
  }
  if (out.empty()) throw InputError(path, 0, "no group");
  return out;
}

bool ArcEdge::operator<(const ArcEdge& other) const {
  return std::tie(cell, from_pin, to_pin, rise) < std::tie(other.cell, other.from_pin, other.to_pin, other.rise);
}

std::string ArcEdge::name() const { return cell + " " + from_pin + "->" + to_pin + (rise ? " rise" : " fall"); }

std::vector<ArcEdge> library_arcs(const liberty::Library& library) {
  std::vector<ArcEdge> out;
  for (const auto& cell : library.cells)
    for (const auto& pin : cell.pins)
      for (const auto& t : pin.timings) {
        if (!t.cell_rise.values.empty()) out.push_back({cell.name, t.related_pin, pin.name, true});
        if (!t.cell_fall.values.empty()) out.push_back({cell.name, t.related_pin, pin.name, false});
      }
  return out;
}

std::set<ArcEdge> path_arcs(const std::vector<StaPath>& paths, const Netlist& netlist, const chr::Catalogue& catalogue) {
  std::map<std::string, const Instance*> by_name;
  for (const auto& i : netlist.instances) by_name[i.name] = &i;
  const auto split = [](const std::string& pin) {
    const auto slash = pin.find('/');
    return slash == std::string::npos ? std::make_pair(std::string(), pin) : std::make_pair(pin.substr(0, slash), pin.substr(slash + 1));
  };
  std::set<ArcEdge> out;
  for (const auto& p : paths)
    for (size_t k = 1; k < p.pins.size(); ++k) {
      const auto [from_instance, from_pin] = split(p.pins[k - 1].pin);
      const auto [to_instance, to_pin] = split(p.pins[k].pin);
      if (from_instance.empty() || from_instance != to_instance) continue;
      const auto it = by_name.find(from_instance);
      if (it == by_name.end()) throw InputError(netlist.file, 0, "path " + p.signature() + " names instance " + from_instance + ", which the netlist lacks");
      const chr::Cell& cell = catalogue.cell(it->second->cell);
      if (cell.pin(from_pin).direction != "input" || cell.pin(to_pin).direction != "output")
        throw InputError(netlist.file, it->second->line, "path " + p.signature() + " goes from " + from_pin + " to " + to_pin + " inside " +
                                                              from_instance + ", not from an input to an output");
      out.insert({cell.name, from_pin, to_pin, p.pins[k].rise});
    }
  return out;
}

std::vector<ArcEdge> uncovered(const std::vector<ArcEdge>& library, const std::set<ArcEdge>& crossed) {
  std::vector<ArcEdge> out;
  for (const auto& a : library)
    if (!crossed.count(a)) out.push_back(a);
  return out;
}

std::set<std::string> read_pending_keys(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, "cannot read the pending list");
  std::set<std::string> out;
  long n = 0;
  for (std::string line; std::getline(in, line);) {
    ++n;
    const auto words = words_of(line);
    if (words.empty() || words[0][0] == '#') continue;
    if (words.size() < 2) throw InputError(path, n, "row " + words[0] + " gives no reason");
    out.insert(words[0]);
  }
  return out;
}

std::string left_out_key(const std::string& cell, const std::string& corner) { return "tla:paths:" + cell + "/" + corner; }

GroupPlan plan_groups(const std::vector<Group>& groups, const chr::Catalogue& catalogue, const std::string& design_dir,
                      const std::string& libs_dir, const chr::KitSet& set, const std::set<std::string>& pending) {
  GroupPlan plan;
  const std::string corner_libs = libs_dir + "/" + set.corner;

  // Map each base name to its cell
  std::map<std::string, std::string> cell_of;
  for (const auto& c : catalogue.cells) {
    if (!c.characterised) continue;
    cell_of[cell_base(c.name, set.suffix)] = c.name;
    const std::string library = corner_libs + "/" + c.name + ".lib";
    if (fs::exists(library)) plan.libraries.push_back(library);
  }

  // Gate or leave out each group
  for (const auto& g : groups) {
    const auto it = cell_of.find(g.name);
    if (it == cell_of.end()) throw InputError(g.file, g.line, "group " + g.name + " names no characterised cell of " + catalogue.path);
    const std::string& cell = it->second;
    const std::string library = corner_libs + "/" + cell + ".lib";
    if (fs::exists(library)) {
      plan.gated.push_back({g, cell, library});
      continue;
    }
    LeftOutGroup out{g, cell, left_out_key(cell, set.corner), {}};
    const Pairing pairing = read_pairing(design_dir + "/" + g.name + ".pairing.csv");
    for (const auto& [path, event] : pairing.event_of) out.paths.push_back(path);
    if (!pending.count(out.key))
      throw InputError(library, 0, cell + " has no library, and signoff/pending holds no row " + out.key + " that leaves its group's " +
                                       std::to_string(out.paths.size()) + " paths out");
    plan.left_out.push_back(out);
  }
  return plan;
}

}  // namespace tla::paths
