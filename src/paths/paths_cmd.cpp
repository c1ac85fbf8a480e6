// tla paths map, wires and run
#include <boost/program_options.hpp>
#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <optional>
#include <regex>
#include <set>
#include <sstream>

#include "commands.hpp"
#include "paths/netlist.hpp"
#include "paths/path_deck.hpp"
#include "paths/paths.hpp"
#include "paths/tools.hpp"
#include "char/arcs.hpp"
#include "char/catalogue.hpp"
#include "char/kit.hpp"
#include "spice/runner.hpp"
#include "liberty/reader.hpp"
#include "rc/cases.hpp"
#include "rc/spef.hpp"
#include "spice/deck.hpp"
#include "spice/run.hpp"
#include "util/cli.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

namespace po = boost::program_options;
namespace fs = std::filesystem;

namespace tla::paths {

namespace {

// Step at most 0.5 ps, because 1 ps stalled ngspice ("timestep too small") at a clock edge of the design.
constexpr double kTmaxPs = 0.5;

void add_common(po::options_description& o) {
  o.add_options()("help", "this text")("catalogue", po::value<std::string>()->default_value("cells/asap7_seq.json"), "the cell catalogue")(
      "corner", po::value<std::string>()->default_value("tt"), "corner name: tt, ss or ff")(
      "libs", po::value<std::string>()->default_value("liberty"), "folder of the written libraries, one per cell in LIBS/CORNER")(
      "out", po::value<std::string>()->default_value("build/paths"), "folder; the corner's files go to OUT/CORNER");
}

// Check the catalogue's libraries
std::vector<std::string> libraries(const chr::Catalogue& cat, const std::string& libs, const std::string& corner) {
  std::vector<std::string> out;
  for (const auto& c : cat.cells) {
    const std::string path = libs + "/" + corner + "/" + c.name + ".lib";
    if (!fs::exists(path)) throw InputError(path, 0, "no written library of " + c.name);
    out.push_back(path);
  }
  check_libraries(out);
  return out;
}

int cmd_map(int argc, char** argv) {
  po::options_description o("tla paths map");
  add_common(o);
  o.add_options()("design", po::value<std::string>()->default_value("tests/cases/designs/paths_block.v"), "the design's Verilog")(
      "top", po::value<std::string>()->default_value("paths_block"), "its top module");
  const auto vm = parse_options(argc, argv, o,
                                "Maps the design onto the written libraries with Yosys (clockgate, dfflibmap, opt); a generic cell "
                                "left in the mapped netlist, a Yosys warning and a library cell the design does not use are errors.");

  // Write the script
  const std::string corner = vm["corner"].as<std::string>();
  chr::kit_set(corner);
  const auto cat = chr::read_catalogue(vm["catalogue"].as<std::string>());
  const std::string out = vm["out"].as<std::string>() + "/" + corner;
  fs::create_directories(out);
  const auto libs = libraries(cat, vm["libs"].as<std::string>(), corner);
  const std::string mapped = out + "/mapped.v";

  // Run Yosys
  std::cout << "paths: Yosys maps " << vm["design"].as<std::string>() << " onto " << libs.size() << " libraries\n" << std::flush;
  const auto netlist = run_yosys(libs, vm["design"].as<std::string>(), vm["top"].as<std::string>(), out);

  // Check cells against libraries
  const auto cells = library_cells(libs);
  const auto generic = generic_cells(netlist, cells);
  for (const auto& g : generic) std::cout << "generic cell " << g << " left in " << mapped << "\n";
  std::map<std::string, int> used;
  for (const auto& i : netlist.instances) ++used[i.cell];
  int unused = 0;
  for (const auto& c : cells)
    if (!used.count(c)) {
      std::cout << "library cell " << c << " is not used by the design\n";
      ++unused;
    }
  for (const auto& [cell, count] : used) std::cout << "mapped " << cell << " x" << count << "\n";
  std::cout << "mapped_cells = " << netlist.instances.size() << "\ngeneric_cells = " << generic.size() << "\n";
  if (!generic.empty() || unused) return 1;

  // Check each net takes trees
  design_nets(netlist, cat);
  return 0;
}

int cmd_wires(int argc, char** argv) {
  po::options_description o("tla paths wires");
  add_common(o);
  o.add_options()("seed", po::value<std::uint64_t>()->default_value(1), "seed of the wires")(
      "setrc", po::value<std::string>()->default_value(rc::default_setrc()), "the ASAP7 platform's set_layer_rc script")(
      "spef", po::value<std::string>()->default_value("tests/cases/designs/paths_block.spef"), "the SPEF written");
  const auto vm = parse_options(argc, argv, o,
                                "Writes the mapped design's wires as one SPEF: each net a local tree from the generator. The committed "
                                "file is fixed before the gate is measured and never rewritten to pass it.");

  // Write the wires
  chr::kit_set(vm["corner"].as<std::string>());
  const auto cat = chr::read_catalogue(vm["catalogue"].as<std::string>());
  const std::string mapped = vm["out"].as<std::string>() + "/" + vm["corner"].as<std::string>() + "/mapped.v";
  const auto netlist = read_netlist(read_text_file(mapped), mapped);
  const std::string text = wires_text(netlist, cat, vm["seed"].as<std::uint64_t>(), vm["setrc"].as<std::string>());
  write_file_atomic(vm["spef"].as<std::string>(), text);
  std::cout << "nets = " << design_nets(netlist, cat).size() << " written to " << vm["spef"].as<std::string>() << "\n";
  return 0;
}

int cmd_run(int argc, char** argv) {
  po::options_description o("tla paths run");
  add_common(o);
  o.add_options()("design", po::value<std::string>()->default_value("tests/cases/designs/paths_block"),
                  "the design's files: NAME.spef, NAME.sdc, NAME.events.csv, NAME.state.csv, NAME.drive.csv, NAME.pairing.csv")(
      "top", po::value<std::string>()->default_value("paths_block"), "its top module")(
      "slew", po::value<std::vector<double>>()->multitoken(), "input slews in ps (default 10 and 80)")(
      "seed", po::value<std::uint64_t>()->default_value(1), "seed the committed wires were drawn with")(
      "setrc", po::value<std::string>()->default_value(rc::default_setrc()), "the ASAP7 platform's set_layer_rc script")(
      "cells", po::value<std::string>()->default_value("build/cells"), "intake's folder")(
      "deck", po::value<std::string>()->default_value("decks/path.sp"), "deck template")(
      "tcl", po::value<std::string>()->default_value("sta/paths.tcl"), "OpenSTA script")(
      "drives-tcl", po::value<std::string>()->default_value("sta/drives.tcl"), "OpenSTA script of the driving cells' zero-load delays")(
      "workers", po::value<int>()->default_value(2), "parallel ngspice runs")(
      "max-points", po::value<long>()->default_value(60000), "time points a run may take");
  const auto vm = parse_options(argc, argv, o,
                                "The timed-path gate: OpenSTA lists every path of the mapped design with its wires, ngspice simulates "
                                "it, and every pin's arrival must lie within 10% of ngspice's. Exit 0: it holds; 1: a pin missed; "
                                "2: a run failed, an edge is missing or an input is refused.");

  // Read the design
  std::vector<double> slews = {10, 80};
  if (vm.count("slew")) slews = vm["slew"].as<std::vector<double>>();
  require_positive(slews, "slew");
  const auto start = std::chrono::steady_clock::now();
  const std::string corner = vm["corner"].as<std::string>();
  chr::kit_set(corner);
  const auto cat = chr::read_catalogue(vm["catalogue"].as<std::string>());
  const std::string out = vm["out"].as<std::string>() + "/" + corner;
  const std::string design = vm["design"].as<std::string>();
  const std::string top = vm["top"].as<std::string>();
  const std::string mapped = out + "/mapped.v";
  const std::string spef = design + ".spef";
  const auto libs = libraries(cat, vm["libs"].as<std::string>(), corner);

  // Hold wires to the generator
  const auto netlist = read_netlist(read_text_file(mapped), mapped);
  if (read_text_file(spef) != wires_text(netlist, cat, vm["seed"].as<std::uint64_t>(), vm["setrc"].as<std::string>()))
    throw InputError(spef, 0, "the committed wires are not what tla paths wires writes for " + mapped + " (did the mapping change?)");
  const auto wires = rc::read_spef_file(spef);
  const auto stimulus = read_stimulus(design + ".events.csv", design + ".state.csv", kSettlePs);
  const auto pairing = read_pairing(design + ".pairing.csv");
  const auto drives = read_drives(design + ".drive.csv");
  check_drives(drives, netlist, cat);
  const auto fanin = fanin_ports(netlist, cat);

  // Read thresholds and models
  std::map<std::string, double> area;
  const std::string cells_dir = vm["cells"].as<std::string>() + "/" + corner;
  const auto header = chr::read_header_json(cells_dir + "/header.json", area);
  const auto th = chr::thresholds_of(header);
  const auto levels = edge_levels(th);
  DeckSetup setup;
  setup.models = chr::kit_set(corner).models;
  for (const auto& c : cat.cells) setup.cell_netlists[c.name] = absolute_path(cells_dir + "/" + c.name + ".sp");
  setup.thresholds = th;
  setup.drives = drives;
  setup.tmax_ps = kTmaxPs;

  // List paths a slew
  std::map<double, std::vector<StaPath>> sta;
  std::string lib_list;
  for (const auto& l : libs) lib_list += (lib_list.empty() ? "" : " ") + absolute_path(l);
  std::string drive_list;
  for (const auto& d : drives) drive_list += (drive_list.empty() ? "" : " ") + d.port + " " + d.cell + " " + d.from_pin + " " + d.to_pin;
  const std::string drives_v = out + "/drives.v";
  write_file_atomic(drives_v, drives_verilog(drives));
  for (double slew : slews) {
    const std::string folder = out + "/sta_" + chr::slew_name(slew);
    fs::create_directories(folder);
    const std::string log = folder + "/paths.log";
    const std::string command = "TLA_LIBERTY=" + shell_word(lib_list) + " TLA_VERILOG=" + shell_word(absolute_path(mapped)) + " TLA_TOP=" + shell_word(top) +
                                " TLA_SPEF=" + shell_word(absolute_path(spef)) + " TLA_SDC=" + shell_word(absolute_path(design + ".sdc")) +
                                " TLA_DRIVE=" + shell_word(drive_list) + " TLA_SLEW_PS=" + shell_word(format_number(slew)) + " " +
                                shell_word(env_or("TLA_STA", "sta")) + " -no_init -exit " +
                                shell_word(absolute_path(vm["tcl"].as<std::string>()));
    const int rc = spice::run_shell(command, ".", absolute_path(log));
    if (rc != 0) throw RunError("OpenSTA exited with " + std::to_string(rc) + " (see " + log + ")");
    sta[slew] = read_sta_paths(read_text_file(log), log);

    // Check every port was driven
    for (const auto& p : sta[slew])
      if (!(p.pins.front().arrival_ps > 0))
        throw InputError(log, p.line, "port " + p.pins.front().pin + " arrives at its path's start: OpenSTA did not drive it through its cell");

    // Add the zero-load delays back
    const std::string drives_log = folder + "/drives.log";
    const std::string drives_command = "TLA_LIBERTY=" + shell_word(lib_list) + " TLA_VERILOG=" + shell_word(absolute_path(drives_v)) +
                                       " TLA_DRIVE=" + shell_word(drive_list) + " TLA_SLEW_PS=" + shell_word(format_number(slew)) + " " +
                                       shell_word(env_or("TLA_STA", "sta")) + " -no_init -exit " +
                                       shell_word(absolute_path(vm["drives-tcl"].as<std::string>()));
    const int drives_rc = spice::run_shell(drives_command, ".", absolute_path(drives_log));
    if (drives_rc != 0) throw RunError("OpenSTA exited with " + std::to_string(drives_rc) + " (see " + drives_log + ")");
    const auto zero_load = read_drive_delays(read_text_file(drives_log), drives_log, drives, slew);
    add_drive_delays(sta[slew], zero_load);
    std::cout << "paths: driving cells' zero-load delays at " << format_number(slew) << " ps (rise/fall):";
    for (const auto& [port, z] : zero_load) std::cout << " " << port << " " << z.rise_ps << "/" << z.fall_ps;
    std::cout << "\n";
    std::cout << "paths: OpenSTA at " << format_number(slew) << " ps lists " << sta[slew].size() << " paths\n" << std::flush;
  }

  // Simulate each slew
  const std::string deck_template = spice::read_template(vm["deck"].as<std::string>());
  std::vector<spice::RunSpec> specs;
  std::map<double, PathDeck> decks;
  for (double slew : slews) {
    setup.slew_ps = slew;
    decks[slew] = path_deck(deck_template, netlist, cat, wires, stimulus, setup);
    spice::RunSpec spec;
    spec.id = chr::slew_name(slew);
    spec.deck = decks[slew].text;
    spec.spiceinit = chr::spiceinit();
    spec.inputs = decks[slew].inputs;
    spec.tstop_ps = decks[slew].tstop_ps;
    specs.push_back(spec);
  }
  spice::RunLimits limits;
  limits.workers = vm["workers"].as<int>();
  limits.max_points = vm["max-points"].as<long>();
  spice::run_all(out + "/runs", specs, limits, "paths");

  // Pair, measure and judge
  std::vector<std::vector<std::string>> rows;
  std::vector<PinArrival> all;
  int paths = 0, failed = 0;
  std::optional<PinArrival> worst;
  double worst_pct = 0, worst_slew = 0;
  for (double slew : slews) {
    const std::string waves_path = out + "/runs/" + chr::slew_name(slew) + "/" + setup.waves;
    const auto waves = read_waves(read_text_file(waves_path), waves_path);
    const auto c = compare_paths(sta[slew], pairing, stimulus, waves, decks[slew].node, decks[slew].source, decks[slew].outputs, levels, &fanin);
    for (const auto& u : c.unpaired) std::cout << "unpaired at " << format_number(slew) << " ps: " << u << "\n";
    for (const auto& m : c.missing) std::cout << "missing at " << format_number(slew) << " ps: " << m << "\n";
    failed += static_cast<int>(c.unpaired.size() + c.missing.size());
    for (const auto& a : c.arrivals)
      rows.push_back({format_number(slew), a.path, a.pin, a.rise ? "rise" : "fall", format_number(a.sta_ps), format_number(a.spice_ps),
                      format_number(a.error_pct)});
    all.insert(all.end(), c.arrivals.begin(), c.arrivals.end());
    paths += c.paths;
    const auto g = judge(c.arrivals, c.paths, kLimitPct);
    if (g.worst && (!worst || std::abs(g.worst_pct) > std::abs(worst_pct))) {
      worst = g.worst;
      worst_pct = g.worst_pct;
      worst_slew = slew;
    }
    std::cout << "paths at " << format_number(slew) << " ps: " << g.paths << " paths, " << g.pins << " pins";
    if (g.worst)
      std::cout << ", worst " << (g.worst_pct > 0 ? "+" : "") << g.worst_pct << " % at " << g.worst->pin << " on path " << g.worst->path;
    std::cout << "\n";
    for (const auto& m : g.misses) std::cout << m << " (slew " << format_number(slew) << " ps)\n";
  }

  // Judge every slew
  write_result_csv(out + "/arrivals.csv", {"slew_ps", "path", "pin", "edge", "sta_ps", "spice_ps", "error_pct"}, rows);
  const auto gate = judge(all, paths, kLimitPct);
  const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  std::cout << "paths: " << out << "/arrivals.csv, " << format_number(std::round(seconds * 10) / 10) << " s\n";
  if (worst)
    std::cout << "paths at corner " << corner << ": worst " << (worst_pct > 0 ? "+" : "") << worst_pct << " % at " << worst->pin
              << " on path " << worst->path << " at " << format_number(worst_slew) << " ps\n";
  std::cout << "timed_paths = " << gate.paths << "\ntimed_pins = " << gate.pins << "\npath_error_max_pct = "
            << format_number(std::abs(gate.worst_pct)) << "\npath_misses = " << gate.misses.size() << "\n";
  if (failed) return 2;
  return gate.misses.empty() ? 0 : 1;
}

}  // namespace

int cmd_paths(int argc, char** argv) {
  const std::string usage = "usage: tla paths map|wires|run|groups [options]   (tla paths VERB --help)";
  if (argc < 2) throw po::error(usage);
  const std::string verb = argv[1];
  if (verb == "map") return cmd_map(argc - 1, argv + 1);
  if (verb == "wires") return cmd_wires(argc - 1, argv + 1);
  if (verb == "run") return cmd_run(argc - 1, argv + 1);
  if (verb == "groups") return cmd_groups(argc - 1, argv + 1);
  throw po::error(usage);
}

}  // namespace tla::paths
