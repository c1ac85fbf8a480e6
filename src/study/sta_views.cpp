// P2, the views OpenSTA reads
#include "study/sta_views.hpp"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

#include "char/logic.hpp"
#include "rc/spef.hpp"
#include "spice/run.hpp"
#include "util/cli.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

namespace fs = std::filesystem;

namespace tla::study {

const std::vector<std::string> kCalculators = {"dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi"};

namespace {
constexpr double kDataLaunchPs = 1000;
}  // namespace

std::string spef_driver(const std::string& out_pin) { return "u1:" + out_pin; }
std::string sta_driver(const std::string& out_pin) { return "u1/" + out_pin; }

std::string cell_spef(const rc::Tree& tree, const std::string& out_pin) {
  return rc::write_spef(tree, {spef_driver(out_pin), true}, "tla audit");
}

std::string cell_verilog(const rc::Tree& tree, const chr::Cell& cell, const std::string& out_pin) {
  const auto inputs = cell.inputs();
  std::set<std::string> taken(inputs.begin(), inputs.end());
  taken.insert(tree.name);
  // Write ports, cell and wires
  std::ostringstream o;
  o << "// " << tree.name << " driven by " << cell.name << "/" << out_pin << ", written by tla audit beside " << tree.name
    << ".spef\nmodule " << tree.name << " (";
  std::string ports;
  for (const auto& in : inputs) ports += (ports.empty() ? "" : ", ") + in;
  for (int s : tree.sinks()) {
    if (taken.count(tree.nodes[s].name)) throw InputError(tree.name, 0, "sink " + tree.nodes[s].name + " is named like a port or net of " + cell.name);
    ports += ", " + tree.nodes[s].name;
  }
  o << ports << ");\n";
  for (const auto& in : inputs) o << "  input " << in << ";\n";
  for (int s : tree.sinks()) o << "  output " << tree.nodes[s].name << ";\n";
  o << "  wire " << tree.name << ";\n  " << cell.name << " u1 (";
  std::string connections;
  for (const auto& pin : cell.pins)
    connections += (connections.empty() ? "" : ", ") + std::string(".") + pin.name + "(" + (pin.name == out_pin ? tree.name : pin.direction == "input" ? pin.name : "") + ")";
  o << connections << ");\n";
  for (int s : tree.sinks()) o << "  assign " << tree.nodes[s].name << " = " << tree.name << ";\n";
  o << "endmodule\n";
  return o.str();
}

std::string clock_pin(const chr::Cell& cell, const chr::Arc& arc) {
  if (cell.pin(arc.related_pin).clock) return arc.related_pin;
  for (const auto& p : cell.pins)
    if (p.clock) return p.name;
  throw InputError(cell.name, 0, "no clock pin to define the session's clock on");
}

Launch launch(const chr::Cell& cell, const chr::Arc& arc, bool related_rise) {
  const std::string clock = clock_pin(cell, arc);
  if (clock == arc.related_pin) return {related_rise ? '^' : 'v', 0};
  // Find the latch's opening edge
  const bool opens_on_rise = cell.enable.empty() || chr::evaluate(cell.enable, {{clock, true}});
  return {opens_on_rise ? '^' : 'v', kDataLaunchPs};
}

std::map<std::string, std::string> StaSession::environment() const {
  std::string sink_list, loads;
  for (const auto& s : sinks) sink_list += (sink_list.empty() ? "" : " ") + s;
  for (double c : pin_loads_ff) loads += (loads.empty() ? "" : " ") + format_number(c);
  return {{"TLA_CALCULATOR", calculator}, {"TLA_LIBERTY", liberty}, {"TLA_VERILOG", verilog}, {"TLA_TOP", top},
          {"TLA_NET", top},           {"TLA_SPEF", spef},       {"TLA_CLOCK", clock},       {"TLA_RELATED", related},
          {"TLA_SLEW", format_number(slew_ps)}, {"TLA_DRIVER", driver}, {"TLA_SINKS", sink_list}, {"TLA_PIN_LOADS", loads},
          {"TLA_INPUT_DELAY", format_number(data.delay_ps)}, {"TLA_INPUT_EDGE", data.clock_edge == 'v' ? "fall" : "rise"}};
}

std::string run_sta_session(const StaSession& session, const std::string& script, const std::string& folder, const std::string& log_name) {
  // Run sta with its environment
  fs::create_directories(folder);
  std::string command = "env";
  for (const auto& [name, value] : session.environment()) command += " " + name + "=" + shell_word(value);
  command += " sta -no_init -exit " + shell_word(script);
  const std::string log = folder + "/" + log_name;
  const int rc = spice::run_shell(command, folder, log);
  if (rc == 127) throw RunError("cannot start OpenSTA (sta is not on PATH)");

  // Read the log's complaints
  std::ifstream in(log);
  std::stringstream text;
  text << in.rdbuf();
  if (rc != 0) {
    std::string said;
    std::istringstream lines(text.str());
    for (std::string line; std::getline(lines, line);)
      if (line.rfind("Error", 0) == 0 || line.rfind("Warning", 0) == 0) said += "\n  OpenSTA: " + line;
    throw RunError(log + ": OpenSTA exited with " + std::to_string(rc) + said);
  }
  return text.str();
}

double PinArrival::at(const std::string& edge, char clock_edge, const std::string& where) const {
  const auto& by = edge == "rise" ? rise : fall;
  const auto it = by.find(clock_edge);
  if (it == by.end()) throw InputError(where, 0, std::string("no ") + edge + " arrival from clock edge " + clock_edge);
  return it->second;
}

StaReport read_sta_log(const std::string& text, const std::string& log_name, const std::vector<std::string>& pins) {
  StaReport out;
  std::istringstream in(text);
  std::string line, pin;
  long n = 0;
  bool in_net = false, done = false, have_wire = false, have_total = false, have_clock = false;
  double fall_at = 0;
  std::map<std::string, PinArrival> raw;
  const std::regex clock_line(R"(^tla_clock rise 0 fall (\S+)$)");
  const std::regex wire(R"(^\s*Wire capacitance:\s*(\S+)\s*$)"), total(R"(^\s*Total capacitance:\s*(\S+)\s*$)");
  const std::regex arrival(R"(^\((\S+) (\^|v)\) r (\S+):(\S+) f (\S+):(\S+)\s*$)");
  const auto number = [&](const std::string& word, double& v) {
    if (!parse_number(word, v)) throw InputError(log_name, n, "'" + word + "' does not parse");
  };

  // Read clock, net and arrivals
  std::smatch m;
  while (std::getline(in, line)) {
    ++n;
    if (line.rfind("Warning", 0) == 0 || line.rfind("Error", 0) == 0) throw InputError(log_name, n, "OpenSTA: " + line);
    if (std::regex_match(line, m, clock_line)) {
      number(m[1], fall_at);
      have_clock = true;
    } else if (line == "tla_net") {
      in_net = true;
    } else if (line.rfind("tla_arrival ", 0) == 0) {
      in_net = false;
      pin = line.substr(12);
      raw[pin];
    } else if (line == "tla_done") {
      done = true;
      pin.clear();
    } else if (in_net && std::regex_match(line, m, wire)) {
      number(m[1], out.wire_ff);
      have_wire = true;
    } else if (in_net && std::regex_match(line, m, total)) {
      number(m[1], out.total_ff);
      have_total = true;
    } else if (!pin.empty() && line.rfind("(", 0) == 0) {
      if (!std::regex_match(line, m, arrival)) throw InputError(log_name, n, "garbled arrival of " + pin + ": '" + line + "'");
      // Take each edge's max
      const char edge = m[2].str()[0];
      for (int k : {3, 4, 5, 6}) {
        if (m[k] == "---") continue;
        double v = 0;
        number(m[k], v);
        if (k == 4 || k == 6) (k == 4 ? raw[pin].rise : raw[pin].fall)[edge] = v;
      }
    }
  }

  // Refuse a short log
  if (!done) throw InputError(log_name, n, "the session stopped before tla_done");
  if (!have_clock) throw InputError(log_name, 0, "no tla_clock line");
  if (!have_wire || !have_total) throw InputError(log_name, 0, "no wire or total capacitance of the net");

  // Shift v edges back
  for (const auto& p : pins) {
    const auto it = raw.find(p);
    if (it == raw.end() || (it->second.rise.empty() && it->second.fall.empty()))
      throw InputError(log_name, 0, "no arrival at " + p);
    PinArrival a;
    for (const auto& [edge, v] : it->second.rise) a.rise[edge] = v - (edge == 'v' ? fall_at : 0);
    for (const auto& [edge, v] : it->second.fall) a.fall[edge] = v - (edge == 'v' ? fall_at : 0);
    out.arrivals[p] = a;
  }
  return out;
}

bool float_sum_near(double reported, double exact, size_t values) {
  const double unit = std::ldexp(1.0, -24);
  const double bound = (static_cast<double>(values) + 2) * unit * std::abs(exact) + 0.5 * std::pow(10.0, -kStaCapDigits);
  return std::abs(reported - exact) <= bound;
}

void check_sta_load(const StaReport& report, const rc::Tree& tree, const std::string& where) {
  size_t wire_values = 0;
  for (const auto& node : tree.nodes) wire_values += node.c_wire_ff > 0;
  const size_t total_values = wire_values + tree.sinks().size();
  if (!float_sum_near(report.wire_ff, tree.c_wire_total_ff(), wire_values))
    throw RunError(where + ": OpenSTA holds " + format_number(report.wire_ff) + " fF of wire, the tree " + format_exact(tree.c_wire_total_ff()));
  if (!float_sum_near(report.total_ff, tree.c_total_ff(), total_values))
    throw RunError(where + ": OpenSTA's total load is " + format_number(report.total_ff) + " fF, the tree's C_total " +
                   format_exact(tree.c_total_ff()));
}

}  // namespace tla::study
