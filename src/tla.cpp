// tla command line
#include <boost/program_options.hpp>
#include <exception>
#include <iostream>
#include <map>
#include <string>

#include "commands.hpp"

using namespace tla;

namespace {

int check(int argc, char** argv) {
  const std::string what = argc >= 2 ? argv[1] : "";
  if (what == "liberty") return logs::cmd_check_liberty(argc - 1, argv + 1);
  if (what == "sta") return logs::cmd_check_sta(argc - 1, argv + 1);
  if (what == "sdf") return sdf::cmd_check_sdf(argc - 1, argv + 1);
  if (what == "yosys") return logs::cmd_check_yosys(argc - 1, argv + 1);
  if (what == "proof") return proof::cmd_check_proof(argc - 1, argv + 1);
  throw boost::program_options::error("usage: tla check proof|sta|sdf|yosys|liberty [options]");
}

}  // namespace

int main(int argc, char** argv) {
  const std::string usage =
      "usage: tla COMMAND [options]   (tla COMMAND --help)\n"
      "  trees    write the RC case set (SPEF, SPICE, Verilog)\n"
      "  elmore   Elmore delays per sink into elmore.csv (--check: MNA second computation)\n"
      "  prove    one ngspice session over every tree: measured.csv\n"
      "  check    check proof: moment, bound and single-RC checks, figures as name = number;\n"
      "           check sta: OpenSTA's log of sta/read_views.tcl; check yosys: Yosys's read of the libraries;\n"
      "           check sdf: SDF values against the proof, OpenSTA's log of sta/read_sdf.tcl;\n"
      "           check liberty: every library read by tla's own reader before a tool takes it\n"
      "  sdf      one SDF per tree, T_D on each INTERCONNECT\n"
      "  report   histograms of ln(2)*T_D/t50, T_D/t50 and D2M/t50, with m2 beside T_D\n"
      "  wire     each tree's two-moment wire model: the pi load and the transfer part, wire.csv\n"
      "  playback each wire model played back in ngspice behind the cell's transistors, its figures and the trees left out\n"
      "  spice    NET.sp from a user's SPEF\n"
      "  bench    the Elmore walk's speed, and SPEF text to T_D of 1M nodes beside OpenSTA's read_spef\n"
      "  intake   find the catalogue's cells in the kit, prepare and prove their netlists, read the shipped header\n"
      "  char     characterise each cell's arcs and pin capacitances in ngspice\n"
      "  liberty  write one Liberty library per cell from the measurements\n"
      "  char-report  runs, wall time and ngspice CPU time of the characterisation\n"
      "  paths    the timed-path gate: map the design with Yosys, write its wires, time it in OpenSTA and ngspice\n"
      "           (paths groups: the gate on the design of one group a cell, at any set)\n"
      "  audit    every cell drives every tree at a set: P1, P2 (OpenSTA), P3 (ngspice) and P4 at every sink, findings.csv\n"
      "  audit-report  the study's report from findings.csv\n"
      "  audit-sets  the summary over the study's sets, from each set's findings.csv\n"
      "  audit-compare  every simulated arrival of two runs of the study, the largest change\n";

  // Map commands to their entries
  const std::map<std::string, int (*)(int, char**)> commands = {
      {"trees", rc::cmd_trees}, {"elmore", rc::cmd_elmore}, {"prove", proof::cmd_prove}, {"check", check},
      {"sdf", sdf::cmd_sdf}, {"report", report::cmd_report}, {"spice", rc::cmd_spice}, {"bench", rc::cmd_bench}, {"wire", wire::cmd_wire},
      {"playback", playback::cmd_playback},
      {"intake", chr::cmd_intake}, {"char", chr::cmd_char}, {"liberty", chr::cmd_liberty},
      {"char-report", chr::cmd_char_report}, {"paths", paths::cmd_paths}, {"audit", study::cmd_audit},
      {"audit-report", study::cmd_audit_report}, {"audit-compare", study::cmd_audit_compare},
      {"audit-sets", study::cmd_audit_sets}};
  if (argc < 2) {
    std::cerr << usage;
    return 2;
  }
  const std::string cmd = argv[1];
  if (cmd == "--help" || cmd == "-h" || cmd == "help") {
    std::cout << usage;
    return 0;
  }
  try {
    if (const auto it = commands.find(cmd); it != commands.end()) return it->second(argc - 1, argv + 1);
    std::cerr << usage;
    return 2;
  } catch (const std::exception& e) {
    std::cerr << "tla " << cmd << ": error: " << e.what() << "\n";
    return 2;
  }
}
