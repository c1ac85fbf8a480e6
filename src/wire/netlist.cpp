// Wire model subcircuits
#include "wire/netlist.hpp"

#include "rc/spice_rc.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

namespace tla::wire {

namespace {

// Every stage capacitor is 1 fF, so R in ohm is 1000 times tau in ps.
std::string ohm_for(double tau_ps) { return format_number(tau_ps / rc::kOhmFemtofaradToPs); }

// Internal nodes hold a double underscore and start with m, which no pin node of NAME.sp does.
std::string node(size_t sink, char which) { return "m__" + std::to_string(sink) + which; }

// Break every 16 names, as a continuation or a comment
std::string name_lines(const std::string& head, const std::vector<std::string>& names, const std::string& next = "+") {
  std::string out = head;
  for (size_t i = 0; i < names.size(); ++i) out += (i > 0 && i % 16 == 0 ? "\n" + next + " " : " ") + names[i];
  return out + "\n";
}

}  // namespace

std::string pi_subcircuit(const std::string& tree, const PiModel& pi) {
  return ".subckt " + tree + "_pi in\n" + "Cnear in 0 " + format_number(pi.c_near_ff) + "f\n" + "Rpi in m__far " +
         format_number(pi.r_ohm) + "\n" + "Cfar m__far 0 " + format_number(pi.c_far_ff) + "f\n" + ".ends " + tree + "_pi\n";
}

std::string transfer_subcircuit(const std::string& tree, const std::vector<SinkModel>& sinks) {
  std::vector<std::string> ports{"in"};
  for (const auto& s : sinks) ports.push_back(rc::spice_pin_node(s.sink));
  std::string out = name_lines(".subckt " + tree + "_transfer", ports);

  // Write each sink's stages
  for (size_t i = 1; i <= sinks.size(); ++i) {
    const SinkModel& s = sinks[i - 1];
    const std::string n = std::to_string(i), port = ports[i];
    const auto stage = [&](char tag, const std::string& from, char a, char b, double tau) {
      return std::string("E") + tag + "_" + n + " " + node(i, a) + " 0 " + from + " 0 1\n" + "R" + tag + "_" + n + " " + node(i, a) + " " +
             node(i, b) + " " + ohm_for(tau) + "\n" + "C" + tag + "_" + n + " " + node(i, b) + " 0 1f\n";
    };
    switch (s.kind) {
      case Kind::one_pole:
        out += "* " + s.sink + ": one pole, tau " + format_number(s.tau1_ps) + " ps\n" + stage('a', "in", 'a', 'b', s.tau1_ps);
        out += "Eo_" + n + " " + port + " 0 " + node(i, 'b') + " 0 1\n";
        break;
      case Kind::two_poles:
        out += "* " + s.sink + ": two poles, tau " + format_number(s.tau1_ps) + " and " + format_number(s.tau2_ps) + " ps\n";
        out += stage('a', "in", 'a', 'b', s.tau1_ps) + stage('b', node(i, 'b'), 'c', 'd', s.tau2_ps);
        out += "Eo_" + n + " " + port + " 0 " + node(i, 'd') + " 0 1\n";
        break;
      case Kind::pole_zero:
        // (1 + s tau_z)/(1 + s tau_p) is the divider of R1 = m1/C against R2 = tau_z/C in series with C.
        out += "* " + s.sink + ": pole " + format_number(s.tau_p_ps) + " ps, zero " + format_number(s.tau_z_ps) + " ps\n";
        out += "Ea_" + n + " " + node(i, 'a') + " 0 in 0 1\n";
        out += "Ra_" + n + " " + node(i, 'a') + " " + node(i, 'b') + " " + ohm_for(s.m1_ps) + "\n";
        out += "Rb_" + n + " " + node(i, 'b') + " " + node(i, 'c') + " " + ohm_for(s.tau_z_ps) + "\n";
        out += "Cb_" + n + " " + node(i, 'c') + " 0 1f\n";
        out += "Eo_" + n + " " + port + " 0 " + node(i, 'b') + " 0 1\n";
        break;
      case Kind::refused: throw RunError("tree " + tree + ": sink " + s.sink + " has no two-moment model");
    }
  }
  return out + ".ends " + tree + "_transfer\n";
}

std::string wire_file(const rc::Tree& tree, const PiModel& pi, const std::vector<SinkModel>& sinks, const std::string& origin) {
  std::vector<std::string> names, refused;
  for (const auto& s : sinks) {
    names.push_back(rc::spice_pin_node(s.sink));
    if (s.kind == Kind::refused) refused.push_back(s.sink);
  }
  std::string out = "* " + tree.name + ": two-moment wire model, " + origin + "\n";
  out += "* " + tree.name + "_pi loads the driver pin in as the tree does, to its third admittance moment.\n";
  out += "* " + tree.name + "_transfer senses in and drives each sink port, and loads nothing.\n";
  out += name_lines("* ports: in, then the sinks in the tree's order:", names, "*");
  out += pi_subcircuit(tree.name, pi) + "\n";
  if (refused.empty()) return out + transfer_subcircuit(tree.name, sinks);
  return out + name_lines("* no " + tree.name + "_transfer: these sinks have r < 3/4 and no two-moment model:", refused, "*");
}

}  // namespace tla::wire
