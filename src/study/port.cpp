// The port as a driver
#include "study/port.hpp"

#include <sstream>

#include "study/tree_sim.hpp"
#include "char/groups.hpp"
#include "liberty/writer.hpp"
#include "rc/spef.hpp"
#include "rc/spice_rc.hpp"
#include "rc/verilog.hpp"
#include "spice/deck.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

namespace tla::study {

namespace {

// Step at fiftieths
constexpr double kRampSteps = 50;
constexpr double kRunSteps = 50;

// Refuse an instance-pin driver
const std::string& input_port(const rc::Tree& tree) {
  const std::string& name = tree.nodes.at(0).name;
  if (name.find(':') != std::string::npos)
    throw InputError(tree.file.empty() ? tree.name : tree.file, tree.line,
                     "net " + tree.name + " is driven by the instance pin " + name + ", not a port (run with --no-port)");
  return name;
}

}  // namespace

std::string port_spef(const rc::Tree& tree) { return rc::write_spef(tree, {input_port(tree), false}, "tla audit"); }

std::string port_verilog(const rc::Tree& tree) {
  return rc::write_verilog(tree.name, {tree}, tree.name + " driven at its port " + input_port(tree) + ", written by tla audit beside " + tree.name +
                                                  ".spef");
}

std::string port_library(const chr::ShippedHeader& header) {
  liberty::Library lib = chr::header_library(header);
  lib.name = "ports";
  lib.comment = "Written by tla audit: no cell, the header attributes of " + header.library +
                ", so that OpenSTA reads the port's input transition by the cells' slew thresholds.";
  return liberty::write_library(lib);
}

PortRun port_run(const std::string& deck_template, const rc::Tree& tree, const chr::Thresholds& th, double slew_ps, bool rise,
                 double td_max_ps) {
  if (!(slew_ps > 0)) throw InputError(tree.name, 0, "the port's slew must be positive");
  const double ramp = th.ramp_ps(slew_ps, rise);
  PortRun run;
  run.tstop_ps = ramp + 2 * td_max_ps;
  const double from = rise ? 0 : th.vdd, to = rise ? th.vdd : 0;
  const double v_in = th.vdd * (rise ? th.input_rise_pct : th.input_fall_pct) / 100;
  const double v_out = th.vdd * (rise ? th.output_rise_pct : th.output_fall_pct) / 100;
  const char* direction = rise ? "rise" : "fall";

  // Measure from the input
  const auto nodes = rc::spice_nodes(tree);
  std::ostringstream measures;
  const auto sinks = tree.sinks();
  for (size_t i = 0; i < sinks.size(); ++i) {
    const std::string figure = "delay_s" + std::to_string(i + 1);
    measures << "meas tran " << figure << " trig v(" << nodes[0] << ") val=" << format_number(v_in) << " " << direction << "=1 targ v("
             << nodes[sinks[i]] << ") val=" << format_number(v_out) << " " << direction << "=1" << (i + 1 < sinks.size() ? "\n" : "");
    run.figures.push_back(figure);
  }
  const spice::Values values = {
      {"tree", tree.name},
      {"edge", direction},
      {"slew", format_number(slew_ps)},
      {"rc", rc::write_spice(tree, "as tla audit reads it from the SPEF")},
      {"driver", nodes[0]},
      {"from", format_number(from)},
      {"to", format_number(to)},
      {"ramp", format_number(ramp)},
      {"tstep", format_number(ramp / kRampSteps) + "p"},
      {"tstop", format_number(run.tstop_ps) + "p"},
      {"tmax", format_number(run.tstop_ps / kRunSteps) + "p"},
      {"sink_measures", measures.str()},
  };
  run.deck = spice::fill(deck_template, values, "audit_port.sp");
  return run;
}

std::vector<double> port_arrivals(const std::map<std::string, double>& figures, const rc::Tree& tree, const std::string& where) {
  std::vector<double> out;
  const auto sinks = tree.sinks();
  for (size_t i = 0; i < sinks.size(); ++i) {
    const std::string figure = "delay_s" + std::to_string(i + 1);
    const auto it = figures.find(figure);
    if (it == figures.end()) throw RunError(where + ": no figure " + figure + " (sink " + tree.nodes[sinks[i]].name + ")");
    const double ps = it->second * 1e12;
    if (!(ps > 0)) throw RunError(where + ": sink " + tree.nodes[sinks[i]].name + " arrives at " + format_number(ps) + " ps, not after the input");
    out.push_back(ps);
  }
  return out;
}

}  // namespace tla::study
