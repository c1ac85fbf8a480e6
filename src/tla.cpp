// tla command line
#include <boost/program_options.hpp>
#include <exception>
#include <iostream>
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
      "  report   histograms of ln(2)*T_D/t50 and T_D/t50\n"
      "  spice    NET.sp from a user's SPEF\n"
      "  bench    the Elmore walk's speed, and SPEF text to T_D of 1M nodes beside OpenSTA's read_spef\n"
      "  intake   find the catalogue's cells in the kit, prepare and prove their netlists, read the shipped header\n"
      "  char     characterise each cell's arcs and pin capacitances in ngspice\n"
      "  liberty  write one Liberty library per cell from the measurements\n"
      "  char-report  runs, wall time and ngspice CPU time of the characterisation\n"
      "  paths    the timed-path gate: map the design with Yosys, write its wires, time it in OpenSTA and ngspice\n"

      "  audit    every cell drives every tree: P1, P2 (OpenSTA) and P3 (ngspice) at every sink, findings.csv\n"
      "  audit-report  the study's report from findings.csv\n"
      "  audit-compare  every simulated arrival of two runs of the study, the largest change\n";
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
    if (cmd == "trees") return rc::cmd_trees(argc - 1, argv + 1);
    if (cmd == "elmore") return rc::cmd_elmore(argc - 1, argv + 1);
    if (cmd == "prove") return proof::cmd_prove(argc - 1, argv + 1);
    if (cmd == "check") return check(argc - 1, argv + 1);
    if (cmd == "sdf") return sdf::cmd_sdf(argc - 1, argv + 1);
    if (cmd == "report") return report::cmd_report(argc - 1, argv + 1);
    if (cmd == "spice") return rc::cmd_spice(argc - 1, argv + 1);
    if (cmd == "bench") return rc::cmd_bench(argc - 1, argv + 1);
    if (cmd == "intake") return chr::cmd_intake(argc - 1, argv + 1);
    if (cmd == "char") return chr::cmd_char(argc - 1, argv + 1);
    if (cmd == "liberty") return chr::cmd_liberty(argc - 1, argv + 1);
    if (cmd == "char-report") return chr::cmd_char_report(argc - 1, argv + 1);
    if (cmd == "paths") return paths::cmd_paths(argc - 1, argv + 1);
    if (cmd == "audit") return study::cmd_audit(argc - 1, argv + 1);
    if (cmd == "audit-report") return study::cmd_audit_report(argc - 1, argv + 1);
    if (cmd == "audit-compare") return study::cmd_audit_compare(argc - 1, argv + 1);
    std::cerr << usage;
    return 2;
  } catch (const std::exception& e) {
    std::cerr << "tla " << cmd << ": error: " << e.what() << "\n";
    return 2;
  }
}
