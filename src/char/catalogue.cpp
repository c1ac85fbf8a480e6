// Cell catalogue
#include "char/catalogue.hpp"

#include <algorithm>
#include <boost/property_tree/json_parser.hpp>
#include <boost/property_tree/ptree.hpp>
#include <cstdlib>
#include <set>

#include "char/kit.hpp"
#include "char/logic.hpp"
#include "util/error.hpp"

namespace tla::chr {

namespace pt = boost::property_tree;

namespace {

std::string text(const pt::ptree& node, const std::string& key, const std::string& path) {
  const auto v = node.get_optional<std::string>(key);
  if (!v || v->empty()) throw InputError(path, 0, "missing or empty key '" + key + "'");
  return *v;
}

std::vector<std::string> strings(const pt::ptree& node, const std::string& key, const std::string& path) {
  std::vector<std::string> out;
  const auto child = node.get_child_optional(key);
  if (!child) throw InputError(path, 0, "missing list '" + key + "'");
  for (const auto& [name, value] : *child) out.push_back(value.get_value<std::string>());
  return out;
}

const pt::ptree& list(const pt::ptree& node, const std::string& key, const std::string& path) {
  const auto child = node.get_child_optional(key);
  if (!child) throw InputError(path, 0, "missing list '" + key + "'");
  return *child;
}

Cell read_cell(const pt::ptree& node, const std::string& path) {
  Cell c;
  c.name = text(node, "name", path);
  const std::string where = path + " (" + c.name + ")";

  // Read group and functions
  c.group = text(node, "group", where);
  if (c.group != "ff" && c.group != "latch" && c.group != "clock_gating")
    throw InputError(where, 0, "group must be ff, latch or clock_gating, not '" + c.group + "'");
  c.state = strings(node, "state", where);
  c.ports = strings(node, "ports", where);
  if (c.group == "ff") {
    c.clocked_on = text(node, "clocked_on", where);
    c.next_state = text(node, "next_state", where);
  } else if (c.group == "latch") {
    c.enable = text(node, "enable", where);
    c.data_in = text(node, "data_in", where);
  } else {
    c.clock_gating_integrated_cell = text(node, "clock_gating_integrated_cell", where);
    const auto table = node.get_child_optional("statetable");
    if (!table) throw InputError(where, 0, "missing statetable of the clock gate's internal latch");
    c.statetable_inputs = strings(*table, "inputs", where);
    c.enable = text(*table, "enable", where);
    c.data_in = text(*table, "data_in", where);
    if (c.state.size() != 1) throw InputError(where, 0, "a clock gate holds exactly one state variable");
  }

  // Read the pins
  for (const auto& [k, p] : list(node, "pg_pins", where)) c.pg_pins.push_back({text(p, "name", where), text(p, "pg_type", where)});
  for (const auto& [k, p] : list(node, "pins", where)) {
    Pin pin;
    pin.name = text(p, "name", where);
    pin.direction = text(p, "direction", where);
    if (pin.direction != "input" && pin.direction != "output")
      throw InputError(where, 0, "pin " + pin.name + ": direction must be input or output");
    for (const auto& [key, value] : p) {
      if (key == "name" || key == "direction") continue;
      if (key == "function") pin.function = value.get_value<std::string>();
      else if (key == "state_function") pin.state_function = value.get_value<std::string>();
      else if (key == "clock") pin.clock = value.get_value<bool>();
      else if (key.rfind("clock_gate_", 0) == 0) pin.flags[key] = value.get_value<bool>();
      else throw InputError(where, 0, "pin " + pin.name + ": unknown key '" + key + "'");
    }
    if (pin.direction == "output" && pin.function.empty() && pin.state_function.empty())
      throw InputError(where, 0, "output pin " + pin.name + " has no function");
    c.pins.push_back(pin);
  }

  // Read arcs and side states
  for (const auto& [k, a] : list(node, "arcs", where)) {
    Arc arc;
    arc.related_pin = text(a, "related_pin", where);
    arc.pin = text(a, "pin", where);
    arc.timing_type = text(a, "timing_type", where);
    arc.timing_sense = text(a, "timing_sense", where);
    for (const auto& [k2, s] : list(a, "side_states", where)) {
      SideState state;
      state.name = text(s, "name", where);
      for (const auto& [pin, level] : list(s, "pins", where)) {
        const std::string v = level.get_value<std::string>();
        if (v != "0" && v != "1" && v != "capture")
          throw InputError(where, 0, "side state " + state.name + ": pin " + pin + " must be 0, 1 or capture");
        state.pins[pin] = v;
      }
      arc.side_states.push_back(state);
    }
    if (arc.side_states.empty()) throw InputError(where, 0, "arc " + arc.key() + " has no side state");
    c.arcs.push_back(arc);
  }

  // Read the storage nodes
  for (const auto& [k, s] : list(node, "storage", where))
    c.storage.push_back({text(s, "node", where), text(s, "role", where), text(s, "level", where)});
  c.characterised = node.get<bool>("characterised", false);

  // Refuse an unknown name
  std::set<std::string> known(c.state.begin(), c.state.end());
  for (const auto& p : c.pins) known.insert(p.name);
  for (const auto& port : c.ports) {
    bool pg = false;
    for (const auto& p : c.pg_pins) pg = pg || p.name == port;
    if (!pg && !known.count(port)) throw InputError(where, 0, "port " + port + " is neither a pin nor a pg_pin");
  }
  for (const auto& arc : c.arcs) {
    for (const auto& name : {arc.related_pin, arc.pin})
      if (!known.count(name)) throw InputError(where, 0, "arc " + arc.key() + " names unknown pin " + name);
    for (const auto& s : arc.side_states)
      for (const auto& [pin, level] : s.pins)
        if (!known.count(pin)) throw InputError(where, 0, "side state " + s.name + " names unknown pin " + pin);
  }
  for (const auto& expr : {c.clocked_on, c.next_state, c.enable, c.data_in})
    if (!expr.empty()) check_names(expr, known, where);
  for (const auto& p : c.pins) {
    if (!p.function.empty()) check_names(p.function, known, where);
    if (!p.state_function.empty()) check_names(p.state_function, known, where);
  }
  for (const auto& s : c.storage) check_names(s.level, known, where);
  const auto inputs = c.inputs();
  for (const auto& input : c.statetable_inputs)
    if (std::find(inputs.begin(), inputs.end(), input) == inputs.end())
      throw InputError(where, 0, "statetable input " + input + " is not an input pin");
  return c;
}

}  // namespace

const Pin& Cell::pin(const std::string& pin_name) const {
  for (const auto& p : pins)
    if (p.name == pin_name) return p;
  throw InputError(name, 0, "no pin " + pin_name);
}

std::vector<std::string> Cell::inputs() const {
  std::vector<std::string> out;
  for (const auto& p : pins)
    if (p.direction == "input") out.push_back(p.name);
  return out;
}

const Cell& Catalogue::cell(const std::string& name) const {
  for (const auto& c : cells)
    if (c.name == name) return c;
  throw InputError(path, 0, "no cell " + name + " in the catalogue");
}

Catalogue read_catalogue(const std::string& path, const std::string& flavour) {
  const std::string own = flavour_suffix("R"), suffix = flavour_suffix(flavour);
  pt::ptree root;
  try {
    pt::read_json(path, root);
  } catch (const pt::json_parser_error& e) {
    throw InputError(path, static_cast<long>(e.line()), e.message());
  }
  Catalogue cat;
  cat.path = path;
  cat.kit = text(root, "kit", path);
  cat.netlist = flavour_netlist(flavour);
  std::set<std::string> names;
  for (const auto& [k, node] : list(root, "cells", path)) {
    cat.cells.push_back(read_cell(node, path));

    // Rename to the flavour
    auto& name = cat.cells.back().name;
    if (name.size() <= own.size() || name.compare(name.size() - own.size(), own.size(), own) != 0)
      throw InputError(path, 0, "cell " + name + " is not named as the R flavour names it (" + own + ")");
    name.replace(name.size() - own.size(), own.size(), suffix);
    if (!names.insert(cat.cells.back().name).second) throw InputError(path, 0, "cell " + cat.cells.back().name + " listed twice");
  }
  if (cat.cells.empty()) throw InputError(path, 0, "no cell in the catalogue");
  return cat;
}

std::string expand_env(const std::string& in, const std::string& where) {
  std::string out;
  for (size_t i = 0; i < in.size(); ++i) {
    if (in[i] != '$') {
      out += in[i];
      continue;
    }
    const bool braced = i + 1 < in.size() && in[i + 1] == '{';
    size_t start = i + (braced ? 2 : 1), end = start;
    while (end < in.size() && (std::isalnum(static_cast<unsigned char>(in[end])) || in[end] == '_')) ++end;
    const std::string name = in.substr(start, end - start);
    if (name.empty() || (braced && (end >= in.size() || in[end] != '}'))) throw InputError(where, 0, "garbled variable in '" + in + "'");
    const char* value = std::getenv(name.c_str());
    if (!value || !*value) throw InputError(where, 0, "$" + name + " is not set (needed by '" + in + "')");
    out += value;
    i = braced ? end : end - 1;
  }
  return out;
}

}  // namespace tla::chr
