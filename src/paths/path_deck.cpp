// Deck of the mapped design
#include "paths/path_deck.hpp"

#include <algorithm>
#include <cctype>
#include <functional>
#include <set>
#include <sstream>

#include "char/logic.hpp"
#include "spice/deck.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

namespace tla::paths {

namespace {

// Escape all but a-z, 0-9 and _, because ngspice folds case.
std::string spice_name(const std::string& name) {
  static const char hex[] = "0123456789abcdef";
  std::string out;
  for (const char c : name) {
    if ((c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_') {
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

// End off the print grid, because a last step onto tstop can stall ngspice.
constexpr double kOffGridPs = 0.37;

std::string ps(double t) { return format_number(t) + "p"; }

// List an expression's names
std::set<std::string> names_in(const std::string& expression) {
  std::set<std::string> out;
  std::string word;
  for (const char c : expression + " ") {
    if (std::isalnum(static_cast<unsigned char>(c)) || c == '_') {
      word += c;
    } else {
      if (!word.empty() && !std::isdigit(static_cast<unsigned char>(word[0]))) out.insert(word);
      word.clear();
    }
  }
  return out;
}

const Instance& instance_of(const Netlist& netlist, const std::string& name) {
  for (const auto& i : netlist.instances)
    if (i.name == name) return i;
  throw InputError(netlist.file, 0, "no instance " + name);
}

std::string drive_instance(const Drive& d) { return "drive_" + spice_name(d.port); }

std::string source_node(const Drive& d) { return "source_" + spice_name(d.port); }

// Take a driving cell's values
std::map<std::string, bool> drive_values(const chr::Cell& cell, const Drive& d, bool level) {
  std::map<std::string, bool> values(d.ties.begin(), d.ties.end());
  values[d.from_pin] = level;
  const bool iq = chr::evaluate(cell.data_in, values);
  values[cell.state.at(0)] = iq;
  if (cell.state.size() > 1) values[cell.state.at(1)] = !iq;
  const chr::Pin& out = cell.pin(d.to_pin);
  values[d.to_pin] = chr::evaluate(out.function.empty() ? out.state_function : out.function, values);
  return values;
}

const Drive& drive_of(const std::vector<Drive>& drives, const std::string& port, const std::string& file) {
  for (const auto& d : drives)
    if (d.port == port) return d;
  throw InputError(file, 0, "input port " + port + " has no driving cell");
}

}  // namespace

void check_drives(const std::vector<Drive>& drives, const Netlist& netlist, const chr::Catalogue& catalogue) {
  std::set<std::string> instances;
  for (const auto& i : netlist.instances) instances.insert(spice_name(i.name));
  std::set<std::string> driven;
  for (const auto& d : drives) {
    const Port* port = netlist.port(d.port);
    if (!port || !port->input) throw InputError(d.file, d.line, d.port + " is no input port of " + netlist.file);
    if (!driven.insert(d.port).second) throw InputError(d.file, d.line, "port " + d.port + " is driven twice");
    if (instances.count(drive_instance(d)))
      throw InputError(d.file, d.line, "an instance of " + netlist.file + " has the SPICE name of the driving cell " + drive_instance(d));
    const chr::Cell& cell = catalogue.cell(d.cell);
    if (cell.pin(d.from_pin).direction != "input") throw InputError(d.file, d.line, d.cell + "'s " + d.from_pin + " is no input");
    if (cell.pin(d.to_pin).direction != "output") throw InputError(d.file, d.line, d.cell + "'s " + d.to_pin + " is no output");

    // Hold ties to side states
    std::set<std::string> others;
    for (const auto& pin : cell.inputs())
      if (pin != d.from_pin) others.insert(pin);
    std::set<std::string> tied;
    for (const auto& [pin, level] : d.ties) tied.insert(pin);
    if (tied != others) throw InputError(d.file, d.line, "the ties of " + d.cell + " must name exactly its inputs other than " + d.from_pin);
    const chr::Arc* arc = nullptr;
    for (const auto& a : cell.arcs)
      if (a.related_pin == d.from_pin && a.pin == d.to_pin && a.timing_type == "combinational") arc = &a;
    if (!arc || arc->timing_sense != "positive_unate")
      throw InputError(d.file, d.line, d.cell + " has no combinational positive-unate arc " + d.from_pin + " to " + d.to_pin);
    bool side = false;
    for (const auto& state : arc->side_states) {
      std::map<std::string, bool> levels;
      for (const auto& [pin, word] : state.pins)
        if (word == "0" || word == "1") levels[pin] = word == "1";
      side = side || (levels.size() == state.pins.size() && levels == d.ties);
    }
    if (!side) throw InputError(d.file, d.line, "the ties of " + d.cell + " are no side state of its arc " + d.from_pin + " to " + d.to_pin);

    // Check the output follows
    if (cell.data_in.empty()) throw InputError(d.file, d.line, d.cell + " has no transparent path");
    if (drive_values(cell, d, false).at(d.to_pin) || !drive_values(cell, d, true).at(d.to_pin))
      throw InputError(d.file, d.line, d.cell + "'s " + d.to_pin + " does not follow " + d.from_pin + " with these ties");
  }
  for (const auto& p : netlist.ports)
    if (p.input && !driven.count(p.name)) throw InputError(netlist.file, 0, "input port " + p.name + " has no driving cell");
}

std::vector<rc::Tree> design_wires(const Netlist& netlist, const chr::Catalogue& catalogue, std::uint64_t seed,
                                   const std::vector<rc::Layer>& layers, bool unwired_inputs) {
  rc::Rng rng(seed);
  std::vector<rc::Tree> out;
  for (const auto& net : design_nets(netlist, catalogue)) {
    if (unwired_inputs && netlist.port(net.driver)) continue;
    out.push_back(rc::make_local_net(net.name, net.driver, net.loads, rng, layers));
  }
  return out;
}

std::map<std::string, bool> start_levels(const Netlist& netlist, const chr::Catalogue& catalogue, const Stimulus& stimulus) {
  const auto nets = design_nets(netlist, catalogue);
  std::map<std::string, std::string> driver;
  for (const auto& n : nets) driver[n.name] = n.driver;
  std::map<std::string, bool> level;
  std::set<std::string> busy;

  std::function<bool(const std::string&)> net_level;

  // Level a pin
  const auto pin_level = [&](const Instance& inst, const std::string& pin) -> bool {
    for (const auto& c : inst.pins)
      if (c.pin == pin) return c.constant ? c.high : net_level(c.net);
    throw InputError(netlist.file, inst.line, inst.name + ": pin " + pin + " is not connected");
  };

  // Take each net's driver level
  net_level = [&](const std::string& net) -> bool {
    if (const auto it = level.find(net); it != level.end()) return it->second;
    if (!busy.insert(net).second) throw InputError(netlist.file, 0, "the start level of net " + net + " depends on itself");
    const std::string& d = driver.at(net);
    bool v = false;
    const auto colon = d.find(':');
    if (colon == std::string::npos) {
      const auto it = stimulus.port_level.find(d);
      if (it == stimulus.port_level.end()) throw InputError(netlist.file, 0, "input port " + d + " has no start level");
      v = it->second;
    } else {
      const Instance& inst = instance_of(netlist, d.substr(0, colon));
      const chr::Cell& cell = catalogue.cell(inst.cell);
      const chr::Pin& out = cell.pin(d.substr(colon + 1));
      const std::string& expression = out.function.empty() ? out.state_function : out.function;
      const auto st = stimulus.state.find(inst.name);
      if (st == stimulus.state.end()) throw InputError(netlist.file, inst.line, "instance " + inst.name + " has no state at the start");
      std::map<std::string, bool> values;
      values[cell.state.at(0)] = st->second;
      if (cell.state.size() > 1) values[cell.state.at(1)] = !st->second;
      for (const auto& name : names_in(expression))
        if (!values.count(name)) values[name] = pin_level(inst, name);
      v = chr::evaluate(expression, values);
    }
    busy.erase(net);
    level[net] = v;
    return v;
  };
  for (const auto& n : nets) net_level(n.name);
  return level;
}

PathDeck path_deck(const std::string& deck_template, const Netlist& netlist, const chr::Catalogue& catalogue,
                   const std::vector<rc::Tree>& wires, const Stimulus& stimulus, const DeckSetup& setup) {
  PathDeck deck;
  const auto nets = design_nets(netlist, catalogue);
  const double vdd = setup.thresholds.vdd;

  // Hold trees to nets
  std::map<std::string, const DesignNet*> by_name;
  for (const auto& n : nets) by_name[n.name] = &n;
  std::set<std::string> covered;
  std::ostringstream rc;
  for (size_t i = 0; i < wires.size(); ++i) {
    const rc::Tree& t = wires[i];
    const auto it = by_name.find(t.name);
    if (it == by_name.end()) throw InputError(t.file, t.line, "net " + t.name + " of the wires is no net of " + netlist.file);
    if (!covered.insert(t.name).second) throw InputError(t.file, t.line, "net " + t.name + " has two trees");
    const DesignNet& net = *it->second;
    std::vector<std::string> sinks;
    for (int s : t.sinks()) sinks.push_back(t.nodes[s].name);
    std::sort(sinks.begin(), sinks.end());
    if (t.nodes[0].name != net.driver || sinks != net.loads)
      throw InputError(t.file, t.line, "net " + t.name + ": the tree's pins are not the ones " + netlist.file + " connects");
    const std::string prefix = "w" + std::to_string(i) + "_";
    deck.node[t.nodes[0].name] = prefix + "0";
    for (int s : t.sinks()) deck.node[t.nodes[s].name] = prefix + std::to_string(s);
    rc << "* net " << t.name << "\n";
    for (size_t k = 1; k < t.nodes.size(); ++k)
      rc << "R" << i << "_" << k << " " << prefix << t.nodes[k].parent << " " << prefix << k << " "
         << format_number(t.nodes[k].r_parent_ohm) << "\n";
    for (size_t k = 0; k < t.nodes.size(); ++k) {
      const double c = t.nodes[k].c_wire_ff + t.nodes[k].c_pin_ff;
      if (c > 0) rc << "C" << i << "_" << k << " " << prefix << k << " 0 " << format_number(c) << "f\n";
    }
  }
  for (const auto& n : nets) {
    const bool unwired = setup.ideal_inputs && netlist.port(n.driver);
    if (unwired && covered.count(n.name))
      throw InputError(netlist.file, 0, "net " + n.name + " of an input port has a tree, but the ports are ramped without a wire");
    if (unwired) {
      // Put the port and its loads on one node
      const std::string node = "in_" + spice_name(n.driver);
      deck.node[n.driver] = node;
      for (const auto& load : n.loads) deck.node[load] = node;
      continue;
    }
    if (!covered.count(n.name)) throw InputError(netlist.file, 0, "net " + n.name + " has no tree in the wires");
  }

  // Place each cell
  std::ostringstream cells, instances;
  std::set<std::string> included;
  const auto include = [&](const chr::Cell& cell, const std::string& file, long line) {
    if (!included.insert(cell.name).second) return;
    const auto it = setup.cell_netlists.find(cell.name);
    if (it == setup.cell_netlists.end()) throw InputError(file, line, "no prepared netlist of " + cell.name);
    cells << ".include " << it->second << "\n";
    deck.inputs.push_back(it->second);
  };
  for (const auto& inst : netlist.instances) {
    const chr::Cell& cell = catalogue.cell(inst.cell);
    include(cell, netlist.file, inst.line);
    instances << "X" << spice_name(inst.name);
    for (const auto& port : cell.ports) {
      if (port == "VDD" || port == "VSS") {
        instances << (port == "VDD" ? " vdd" : " 0");
        continue;
      }
      const Connection* c = nullptr;
      for (const auto& k : inst.pins)
        if (k.pin == port) c = &k;
      if (c && c->constant) {
        instances << (c->high ? " vdd" : " 0");
      } else if (c && !c->net.empty()) {
        instances << " " << deck.node.at(inst.name + ":" + port);
      } else {
        instances << " open_" << spice_name(inst.name) << "_" << spice_name(port);
      }
      if (cell.pin(port).direction == "output") deck.outputs.push_back(inst.name + ":" + port);
    }
    instances << " " << cell.name << "\n";
  }

  // Place each driving cell
  if (setup.ideal_inputs && !setup.drives.empty()) throw InputError(setup.drives[0].file, setup.drives[0].line, "a driving cell on a design of ramped ports");
  if (setup.ideal_inputs) {
    for (const auto& p : netlist.ports)
      if (p.input) deck.source[p.name] = deck.node.at(p.name);
  } else {
    check_drives(setup.drives, netlist, catalogue);
  }
  for (const auto& p : netlist.ports) {
    if (!p.input || setup.ideal_inputs) continue;
    const Drive& d = drive_of(setup.drives, p.name, netlist.file);
    const chr::Cell& cell = catalogue.cell(d.cell);
    include(cell, d.file, d.line);
    deck.source[p.name] = source_node(d);
    instances << "X" << drive_instance(d);
    for (const auto& port : cell.ports) {
      if (port == "VDD" || port == "VSS") instances << (port == "VDD" ? " vdd" : " 0");
      else if (port == d.from_pin) instances << " " << source_node(d);
      else if (port == d.to_pin) instances << " " << deck.node.at(p.name);
      else instances << (d.ties.at(port) ? " vdd" : " 0");
    }
    instances << " " << cell.name << "\n";
  }

  // Ramp each driving cell's input
  std::ostringstream sources;
  for (const auto& p : netlist.ports) {
    if (!p.input) continue;
    const auto start = stimulus.port_level.find(p.name);
    if (start == stimulus.port_level.end()) throw InputError(netlist.file, 0, "input port " + p.name + " has no start level");
    std::ostringstream pwl;
    bool high = start->second;
    pwl << "PWL(0 " << format_number(high ? vdd : 0);
    int edges = 0;
    for (const auto& e : stimulus.events) {
      if (std::find(e.ports.begin(), e.ports.end(), p.name) == e.ports.end()) continue;
      const double ramp = setup.thresholds.ramp_ps(setup.slew_ps, e.rise);
      pwl << " " << ps(e.time_ps) << " " << format_number(high ? vdd : 0) << " " << ps(e.time_ps + ramp) << " "
          << format_number(e.rise ? vdd : 0);
      high = e.rise;
      ++edges;
    }
    pwl << ")";
    sources << "V" << spice_name(p.name) << " " << deck.source.at(p.name) << " 0 " << (edges ? pwl.str() : format_number(high ? vdd : 0))
            << "\n";
  }
  for (const auto& [port, level] : stimulus.port_level)
    if (!netlist.port(port) || !netlist.port(port)->input) throw InputError(netlist.file, 0, "the stimulus moves " + port + ", no input port");

  // Set the storage nodes
  const auto levels = start_levels(netlist, catalogue, stimulus);
  std::ostringstream initial;
  for (const auto& inst : netlist.instances) {
    const chr::Cell& cell = catalogue.cell(inst.cell);
    if (!stimulus.state.count(inst.name)) throw InputError(netlist.file, inst.line, "instance " + inst.name + " has no state at the start");
    if (cell.storage.empty()) continue;
    std::map<std::string, bool> values;
    const bool iq = stimulus.state.at(inst.name);
    values[cell.state.at(0)] = iq;
    if (cell.state.size() > 1) values[cell.state.at(1)] = !iq;
    for (const auto& c : inst.pins)
      if (cell.pin(c.pin).direction == "input") values[c.pin] = c.constant ? c.high : levels.at(c.net);
    for (const auto& s : cell.storage)
      initial << " v(x" << spice_name(inst.name) << "." << s.node << ")=" << format_number(chr::evaluate(s.level, values) ? vdd : 0);
  }
  for (const auto& entry : stimulus.state) instance_of(netlist, entry.first);
  for (const auto& p : netlist.ports) {
    if (!p.input || setup.ideal_inputs) continue;
    const Drive& d = drive_of(setup.drives, p.name, netlist.file);
    const chr::Cell& cell = catalogue.cell(d.cell);
    const auto values = drive_values(cell, d, stimulus.port_level.at(p.name));
    for (const auto& s : cell.storage)
      initial << " v(x" << drive_instance(d) << "." << s.node << ")=" << format_number(chr::evaluate(s.level, values) ? vdd : 0);
  }

  // Write every pin's waveform
  std::string vectors;
  std::set<std::string> written;
  for (const auto& [pin, n] : deck.node)
    if (written.insert(n).second) vectors += (vectors.empty() ? "" : " ") + std::string("v(") + n + ")";
  for (const auto& [port, n] : deck.source)
    if (written.insert(n).second) vectors += " v(" + n + ")";

  deck.tstop_ps = stimulus.end_ps + kOffGridPs;

  // Fill the template
  deck.inputs.insert(deck.inputs.begin(), setup.models);
  spice::Values v;
  v["models"] = setup.models;
  v["cells"] = cells.str();
  v["temp"] = format_number(setup.thresholds.temp);
  v["vdd"] = format_number(vdd);
  v["sources"] = sources.str();
  v["instances"] = instances.str();
  v["wires"] = rc.str();
  v["initial"] = initial.str().empty() ? "* no storage node named: the clocked writes set the state" : ".ic" + initial.str();
  v["tstep"] = "1p";
  v["tstop"] = ps(deck.tstop_ps);
  v["tmax"] = ps(setup.tmax_ps);
  v["uic"] = setup.operating_point ? "" : " uic";
  v["waves"] = setup.waves;
  v["vectors"] = vectors;
  deck.text = spice::fill(deck_template, v, "path.sp");
  return deck;
}

}  // namespace tla::paths
