// tla command line
#include <boost/program_options.hpp>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include "sdf/sdf.hpp"
#include "sdf/sdf_check.hpp"
#include "logs/sta_log.hpp"
#include "logs/yosys_log.hpp"
#include "liberty/reader.hpp"
#include "rc/cases.hpp"
#include "rc/elmore.hpp"
#include "rc/moments.hpp"
#include "rc/spef.hpp"
#include "rc/spice_rc.hpp"
#include "report/histogram.hpp"
#include "report/markdown.hpp"
#include "proof/measure.hpp"
#include "proof/proof.hpp"
#include "spice/run.hpp"
#include "util/csv.hpp"
#include "util/cli.hpp"
#include "util/error.hpp"

namespace po = boost::program_options;
namespace fs = std::filesystem;
using namespace tla;

namespace {

std::string env_or(const char* name, const std::string& fallback) {
  const char* v = std::getenv(name);
  return v && *v ? v : fallback;
}

std::string default_setrc() { return env_or("FLOW_HOME", "/opt/orfs/flow") + "/platforms/asap7/setRC.tcl"; }

std::string verilog_for(const rc::Tree& t) {
  // Ports joined by assign statements through a wire named as the SPEF's *D_NET, so OpenSTA finds the net.
  std::ostringstream o;
  o << "// " << t.name << ": the ports of RC tree " << t.name << ", written by tla trees beside " << t.name << ".spef\n";
  o << "module " << t.name << " (in";
  for (int s : t.sinks()) o << ", " << t.nodes[s].name;
  o << ");\n  input in;\n";
  for (int s : t.sinks()) o << "  output " << t.nodes[s].name << ";\n";
  o << "  wire " << t.name << ";\n  assign " << t.name << " = in;\n";
  for (int s : t.sinks()) o << "  assign " << t.nodes[s].name << " = " << t.name << ";\n";
  o << "endmodule\n";
  return o.str();
}

int cmd_trees(int argc, char** argv) {
  po::options_description o("tla trees");
  o.add_options()("help", "this text")("seed", po::value<std::uint64_t>()->default_value(1), "seed of the random draws")(
      "out", po::value<std::string>()->default_value("tests/cases/rc"), "folder for NAME.spef, NAME.sp, NAME.v")(
      "setrc", po::value<std::string>()->default_value(default_setrc()), "the ASAP7 platform's set_layer_rc script");
  const auto vm = parse_options(argc, argv, o, "Writes the case set of RC trees, each as SPEF, SPICE and Verilog from one in-memory tree.");
  const auto layers = rc::read_layer_rc(vm["setrc"].as<std::string>());
  const auto trees = rc::make_cases(vm["seed"].as<std::uint64_t>(), layers);
  const std::string out = vm["out"].as<std::string>();
  const std::string origin = "written by tla trees --seed " + std::to_string(vm["seed"].as<std::uint64_t>()) +
                             " from the same in-memory tree as its .spef";
  for (const auto& t : trees) {
    write_file_atomic(out + "/" + t.name + ".spef", rc::write_spef(t, {}, "tla trees"));
    write_file_atomic(out + "/" + t.name + ".sp", rc::write_spice(t, origin));
    write_file_atomic(out + "/" + t.name + ".v", verilog_for(t));
  }
  std::cout << "wrote " << trees.size() << " trees to " << out << "\n";
  return 0;
}

int cmd_spice(int argc, char** argv) {
  po::options_description o("tla spice");
  o.add_options()("help", "this text")("spef", po::value<std::string>()->required(), "a SPEF file")(
      "out", po::value<std::string>()->required(), "folder for NET.sp");
  const auto vm = parse_options(argc, argv, o, "Writes NET.sp for every net of a user's SPEF, through the SPEF reader.");
  for (const auto& t : rc::read_spef_file(vm["spef"].as<std::string>()))
    write_file_atomic(vm["out"].as<std::string>() + "/" + t.name + ".sp",
                      rc::write_spice(t, "written by tla spice through the SPEF reader (its proof does not test the reader)"));
  return 0;
}

int cmd_elmore(int argc, char** argv) {
  po::options_description o("tla elmore");
  o.add_options()("help", "this text")("cases", po::value<std::string>()->default_value("tests/cases/rc"), "folder of NAME.spef")(
      "out", po::value<std::string>()->default_value("build/elmore/elmore.csv"), "the table written")(
      "check", "also compute every moment by MNA and require agreement within 1e-9 relative");
  const auto vm = parse_options(argc, argv, o, "Elmore delay T_D, its intrinsic and extrinsic parts and the estimates, per sink.");
  std::vector<std::vector<std::string>> rows;
  int disagreements = 0;
  double worst = 0;
  for (const auto& t : rc::read_spef_folder(vm["cases"].as<std::string>())) {
    const auto delays = rc::elmore(t);
    for (const auto& d : delays)
      rows.push_back({t.name, d.sink, std::to_string(d.depth), std::to_string(d.branch_nodes), rc::tree_family(t.name),
                      std::to_string(t.nodes.size()), format_number(d.td_ps), format_number(d.tint_ps),
                      format_number(d.text_ps), format_number(d.t50_est_ps), format_number(d.t1090_est_ps),
                      format_number(d.m2_ps2), format_number(t.c_total_ff())});
    if (vm.count("check")) {
      // The delays come in the tree's node order, as its sinks do.
      const auto mna = rc::mna_moments(t);
      const auto sinks = t.sinks();
      for (size_t i = 0; i < delays.size(); ++i) {
        const auto& d = delays[i];
        const int k = sinks[i];
        const double e1 = std::abs(mna.m1_ps[k] - d.td_ps) / d.td_ps, e2 = std::abs(mna.m2_ps2[k] - d.m2_ps2) / d.m2_ps2;
        worst = std::max({worst, e1, e2});
        if (e1 > 1e-9 || e2 > 1e-9) {
          ++disagreements;
          std::cout << "miss mna " << t.name << "/" << d.sink << ": m1 " << d.td_ps << " vs " << mna.m1_ps[k] << " ps, m2 "
                    << d.m2_ps2 << " vs " << mna.m2_ps2[k] << " ps^2\n";
        }
      }
    }
  }
  write_result_csv(vm["out"].as<std::string>(), proof::kElmoreColumns, rows);
  std::cout << "sinks = " << rows.size() << "\n";
  if (vm.count("check")) std::cout << "mna_relative_error_max = " << worst << "\n";
  return disagreements ? 1 : 0;
}

int cmd_check_sta(int argc, char** argv) {
  po::options_description o("tla check sta");
  o.add_options()("help", "this text")("log", po::value<std::string>()->required(), "OpenSTA's log of sta/read_views.tcl")(
      "cases", po::value<std::string>()->default_value("tests/cases/rc"), "folder of the SPEF files it read");
  const auto vm = parse_options(argc, argv, o, "OpenSTA read every tree with no warning, annotated, with the tree's wire capacitance.");
  std::ifstream in(vm["log"].as<std::string>());
  if (!in) throw InputError(vm["log"].as<std::string>(), 0, "cannot open the log");
  std::stringstream text;
  text << in.rdbuf();
  std::vector<logs::StaTreeExpect> expected;
  for (const auto& t : rc::read_spef_folder(vm["cases"].as<std::string>())) expected.push_back({t.name, t.c_wire_total_ff()});
  const auto r = logs::check_read_views_log(text.str(), expected);
  for (const auto& m : r.misses) std::cout << m << "\n";
  std::cout << "sta_trees_read = " << r.trees_read << " of " << expected.size() << "\nsta_warnings = " << r.warnings << "\n";
  return r.misses.empty() ? 0 : 1;
}

// The driver of a tree read from SPEF, passed on as it came: a port, or an instance pin (INST:PIN).
rc::SpefDriver driver_of(const rc::Tree& t) { return {t.nodes[0].name, t.nodes[0].name.find(':') != std::string::npos}; }

int cmd_sdf(int argc, char** argv) {
  po::options_description o("tla sdf");
  o.add_options()("help", "this text")("cases", po::value<std::string>()->default_value("tests/cases/rc"), "folder of NAME.spef")(
      "out", po::value<std::string>()->default_value("build/sdf"), "folder for NAME.sdf");
  const auto vm = parse_options(argc, argv, o, "Writes NAME.sdf for every tree: one INTERCONNECT from the driver to each sink, T_D for rise and fall.");
  const std::string out = vm["out"].as<std::string>();
  int files = 0, interconnects = 0;
  for (const auto& t : rc::read_spef_folder(vm["cases"].as<std::string>())) {
    write_file_atomic(out + "/" + t.name + ".sdf", sdf::write_sdf(t, driver_of(t)));
    ++files;
    interconnects += static_cast<int>(t.sinks().size());
  }
  std::cout << "tla sdf: " << files << " SDF files, " << interconnects << " INTERCONNECT entries, written to " << out << "\n";
  return 0;
}

int cmd_check_sdf(int argc, char** argv) {
  po::options_description o("tla check sdf");
  o.add_options()("help", "this text")("sdf", po::value<std::string>()->default_value("build/sdf"), "folder of NAME.sdf")(
      "log", po::value<std::string>()->default_value("build/sdf/read_sdf.log"), "OpenSTA's log of sta/read_sdf.tcl")(
      "measured", po::value<std::string>()->default_value("build/proof/measured.csv"), "ngspice's measurements")(
      "cases", po::value<std::string>()->default_value("tests/cases/rc"), "folder of NAME.spef and of the NAME.sp that were measured");
  const auto vm = parse_options(argc, argv, o,
                                "Every SDF value against the proof (>= t50, within 1% of m1) and OpenSTA's read_sdf log. Exit 0: all "
                                "hold; 1: a check missed; 2: an input is missing or garbled, or a sink is unmeasured.");
  const std::string cases = vm["cases"].as<std::string>();
  std::vector<sdf::SdfTreeExpect> trees;
  std::map<std::string, sdf::SdfFile> files;
  for (const auto& t : rc::read_spef_folder(cases)) {
    sdf::SdfTreeExpect e{t.name, sdf::sdf_pin(t.nodes[0].name), {}};
    for (int s : t.sinks()) e.sinks.push_back(sdf::sdf_pin(t.nodes[s].name));
    trees.push_back(e);
    files[t.name] = sdf::read_sdf_file(vm["sdf"].as<std::string>() + "/" + t.name + ".sdf");
  }

  // Rows count only while the NAME.sp and the deck they name are still there, unchanged.
  auto measured = proof::read_measured_csv(vm["measured"].as<std::string>());
  const std::string run_dir = fs::path(vm["measured"].as<std::string>()).parent_path().string();
  proof::refuse_changed_inputs(measured, cases, run_dir.empty() ? "." : run_dir);

  const std::string log = read_text_file(vm["log"].as<std::string>());

  auto r = sdf::check_sdf_values(trees, files, measured);
  sdf::check_read_sdf_log(log, trees, files, r);
  for (const auto& line : r.unchecked) std::cout << "unchecked " << line << "\n";
  for (const auto& line : r.misses) std::cout << line << "\n";
  for (const auto& line : r.notes) std::cout << "note: " << line << "\n";
  for (const auto& [name, value] : r.figures) std::cout << name << " = " << format_number(value) << "\n";
  if (r.failed_run()) return 2;
  return r.misses.empty() ? 0 : 1;
}

int cmd_check_yosys(int argc, char** argv) {
  po::options_description o("tla check yosys");
  o.add_options()("help", "this text")("log", po::value<std::string>()->required(), "Yosys's log of read_liberty -lib")(
      "lib", po::value<std::vector<std::string>>()->multitoken(), "the libraries it read, as the script named them");
  po::positional_options_description positional;
  positional.add("lib", -1);
  po::variables_map vm;
  po::store(po::command_line_parser(argc, argv).options(o).positional(positional).run(), vm);
  if (vm.count("help")) {
    std::cout << "Yosys read every written library with no warning.\n" << o;
    return 0;
  }
  po::notify(vm);
  std::ifstream in(vm["log"].as<std::string>());
  if (!in) throw InputError(vm["log"].as<std::string>(), 0, "cannot open the log");
  std::stringstream text;
  text << in.rdbuf();
  const auto libs = vm.count("lib") ? vm["lib"].as<std::vector<std::string>>() : std::vector<std::string>{};
  const auto r = logs::check_yosys_read_log(text.str(), libs);
  for (const auto& m : r.misses) std::cout << m << "\n";
  std::cout << "yosys_libraries_read = " << r.libraries_read << " of " << libs.size() << "\nyosys_warnings = " << r.warnings << "\n";
  return r.misses.empty() ? 0 : 1;
}

int cmd_check_liberty(int argc, char** argv) {
  po::options_description o("tla check liberty");
  o.add_options()("help", "this text")("lib", po::value<std::vector<std::string>>()->multitoken(), "the libraries");
  po::positional_options_description positional;
  positional.add("lib", -1);
  po::variables_map vm;
  po::store(po::command_line_parser(argc, argv).options(o).positional(positional).run(), vm);
  if (vm.count("help")) {
    std::cout << "Reads every library with tla's own Liberty reader, before an OpenSTA or Yosys session takes it.\n" << o;
    return 0;
  }
  po::notify(vm);
  if (!vm.count("lib")) throw po::error("tla check liberty: name the libraries to read");
  const auto libs = vm["lib"].as<std::vector<std::string>>();
  for (const auto& path : libs) liberty::read_library_file(path);
  std::cout << "liberty_libraries_read = " << libs.size() << "\n";
  return 0;
}

int cmd_check(int argc, char** argv) {
  if (argc >= 2 && std::string(argv[1]) == "liberty") return cmd_check_liberty(argc - 1, argv + 1);
  if (argc >= 2 && std::string(argv[1]) == "sta") return cmd_check_sta(argc - 1, argv + 1);
  if (argc >= 2 && std::string(argv[1]) == "sdf") return cmd_check_sdf(argc - 1, argv + 1);
  if (argc >= 2 && std::string(argv[1]) == "yosys") return cmd_check_yosys(argc - 1, argv + 1);
  if (argc < 2 || std::string(argv[1]) != "proof") throw po::error("usage: tla check proof|sta|sdf|yosys|liberty [options]");
  po::options_description o("tla check proof");
  o.add_options()("help", "this text")("elmore", po::value<std::string>()->default_value("build/elmore/elmore.csv"), "the engine's table")(
      "measured", po::value<std::string>()->default_value("build/proof/measured.csv"), "ngspice's measurements")(
      "cases", po::value<std::string>()->default_value("tests/cases/rc"), "folder of the NAME.sp that were measured");
  const auto vm = parse_options(argc - 1, argv + 1, o,
                        "The moment, bound and single-RC checks. Exit 0: all hold; 1: a check missed; 2: a sink is unmeasured, "
                        "an input is missing or garbled, or a NAME.sp or deck changed since it was measured.");
  const auto elmore = proof::read_elmore_csv(vm["elmore"].as<std::string>());
  auto measured = proof::read_measured_csv(vm["measured"].as<std::string>());
  // Rows count only while the NAME.sp and the deck they name are still there, unchanged.
  const std::string run_dir = fs::path(vm["measured"].as<std::string>()).parent_path().string();
  proof::refuse_changed_inputs(measured, vm["cases"].as<std::string>(), run_dir.empty() ? "." : run_dir);
  const auto r = proof::check_proof(elmore, measured);
  for (const auto& line : r.unmeasured) std::cout << "unmeasured " << line << "\n";
  for (const auto& line : r.misses) std::cout << line << "\n";
  for (const auto& line : r.notes) std::cout << "note: " << line << "\n";
  std::string ran;
  for (const auto& name : r.checks_run) ran += (ran.empty() ? "" : ", ") + name;
  std::cout << "checks run: " << ran << "\n";
  for (const auto& line : r.checks_not_run) std::cout << "check not run: " << line << "\n";
  for (const auto& [name, value] : r.figures) std::cout << name << " = " << format_number(value) << "\n";
  if (r.failed_run()) return 2;
  return r.misses.empty() ? 0 : 1;
}

}  // namespace

int cmd_prove(int argc, char** argv);
int cmd_report(int argc, char** argv);
int cmd_bench(int argc, char** argv);
int cmd_intake(int argc, char** argv);
int cmd_char(int argc, char** argv);
int cmd_liberty(int argc, char** argv);
int cmd_char_report(int argc, char** argv);
int cmd_paths(int argc, char** argv);
int cmd_audit(int argc, char** argv);
int cmd_audit_report(int argc, char** argv);
int cmd_audit_compare(int argc, char** argv);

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
    if (cmd == "trees") return cmd_trees(argc - 1, argv + 1);
    if (cmd == "elmore") return cmd_elmore(argc - 1, argv + 1);
    if (cmd == "prove") return cmd_prove(argc - 1, argv + 1);
    if (cmd == "check") return cmd_check(argc - 1, argv + 1);
    if (cmd == "sdf") return cmd_sdf(argc - 1, argv + 1);
    if (cmd == "report") return cmd_report(argc - 1, argv + 1);
    if (cmd == "spice") return cmd_spice(argc - 1, argv + 1);
    if (cmd == "bench") return cmd_bench(argc - 1, argv + 1);
    if (cmd == "intake") return cmd_intake(argc - 1, argv + 1);
    if (cmd == "char") return cmd_char(argc - 1, argv + 1);
    if (cmd == "liberty") return cmd_liberty(argc - 1, argv + 1);
    if (cmd == "char-report") return cmd_char_report(argc - 1, argv + 1);
    if (cmd == "paths") return cmd_paths(argc - 1, argv + 1);
    if (cmd == "audit") return cmd_audit(argc - 1, argv + 1);
    if (cmd == "audit-report") return cmd_audit_report(argc - 1, argv + 1);
    if (cmd == "audit-compare") return cmd_audit_compare(argc - 1, argv + 1);
    std::cerr << usage;
    return 2;
  } catch (const std::exception& e) {
    std::cerr << "tla " << cmd << ": error: " << e.what() << "\n";
    return 2;
  }
}
