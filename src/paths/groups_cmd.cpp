// tla paths groups
#include <boost/program_options.hpp>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <optional>
#include <sstream>

#include "char/arcs.hpp"
#include "char/catalogue.hpp"
#include "char/kit.hpp"
#include "commands.hpp"
#include "liberty/reader.hpp"
#include "paths/groups.hpp"
#include "paths/netlist.hpp"
#include "paths/path_deck.hpp"
#include "paths/paths.hpp"
#include "paths/tools.hpp"
#include "rc/cases.hpp"
#include "rc/spef.hpp"
#include "spice/deck.hpp"
#include "spice/runner.hpp"
#include "util/cli.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

namespace po = boost::program_options;
namespace fs = std::filesystem;

namespace tla::paths {

namespace {

// Step at most 1 ps: no arrival moves by more than 0.1 ps against a run at 0.5 ps at tt, ss or ff, while 2 ps moves
// one by 0.31 ps (tools/groups_step.sh; the design's README gives the run).
constexpr double kTmaxPs = 1;

// One group's mapped design and its inputs
struct GroupRun {
  GatedGroup gated;
  std::string base, out;
  Netlist netlist;
  std::vector<rc::Tree> wires;
  Stimulus stimulus;
  Pairing pairing;
  std::map<std::string, std::set<std::string>> fanin;
  std::map<double, std::vector<StaPath>> sta;
  std::map<double, PathDeck> decks;
};

std::string signed_pct(double pct) {
  std::ostringstream o;
  o << (pct > 0 ? "+" : "") << pct << " %";
  return o.str();
}

// Map a group onto its own cell alone
Netlist map_group(const GatedGroup& g, const std::string& design, const std::string& out) {
  const auto netlist = run_yosys({g.library}, design + "/" + g.group.name + ".v", g.group.top, out, {"TLA_" + g.group.name + "=" + g.cell});
  const auto generic = generic_cells(netlist, library_cells({g.library}));
  for (const auto& c : generic) std::cout << "generic cell " << c << " left in " << netlist.file << "\n";
  if (!generic.empty()) throw InputError(netlist.file, 0, "group " + g.group.name + " maps onto cells other than " + g.cell);
  if (netlist.instances.empty()) throw InputError(netlist.file, 0, "group " + g.group.name + " maps onto no cell");
  return netlist;
}

}  // namespace

int cmd_groups(int argc, char** argv) {
  po::options_description o("tla paths groups");
  o.add_options()("help", "this text")("catalogue", po::value<std::string>()->default_value("cells/asap7_seq.json"), "the cell catalogue")(
      "corner", po::value<std::string>()->default_value("tt"), "corner name: tt, ss or ff")(
      "flavour", po::value<std::string>()->default_value("R"), "flavour name: R, L or SL; with the corner, it names the cells, their netlists, libraries and header")(
      "libs", po::value<std::string>()->default_value("liberty"), "folder of the written libraries, one per cell in LIBS/CORNER")(
      "design", po::value<std::string>()->default_value("tests/cases/designs/paths_groups"), "folder of groups.csv and each group's files")(
      "pending", po::value<std::string>()->default_value("signoff/pending"), "the list of unmet figures, which must name a left-out group")(
      "out", po::value<std::string>()->default_value("build/paths_groups"), "folder; the set's files go to OUT/FLAVOUR/CORNER")(
      "slew", po::value<std::vector<double>>()->multitoken(), "input slews in ps (default 10 and 80)")(
      "setrc", po::value<std::string>()->default_value(rc::default_setrc()), "the ASAP7 platform's set_layer_rc script")(
      "cells", po::value<std::string>()->default_value("build/cells"), "intake's folder")(
      "deck", po::value<std::string>()->default_value("decks/path.sp"), "deck template")(
      "tcl", po::value<std::string>()->default_value("sta/groups.tcl"), "OpenSTA script")(
      "tmax", po::value<double>()->default_value(kTmaxPs), "largest time step of the transients in ps")(
      "workers", po::value<int>()->default_value(2), "parallel ngspice runs")(
      "max-points", po::value<long>()->default_value(60000), "time points a run may take")(
      "write-wires", po::bool_switch(), "map every group and write its SPEF (GROUP.spef) from its seed, then stop")(
      "plan", po::bool_switch(), "print which groups are gated and which are left out, then stop")(
      "list", po::bool_switch(), "print every path that OpenSTA lists, as the pairing names it, then stop before ngspice");
  const auto vm = parse_options(argc, argv, o,
                                "The timed-path gate on paths_groups at one set: each group is mapped by Yosys onto its own cell's "
                                "library, OpenSTA lists its paths, each group runs as its own ngspice transient, and every pin's "
                                "arrival must lie within 10% of ngspice's. Every arc and output edge of the set's libraries must lie "
                                "on a listed path. Exit 0: it holds; 1: a pin missed or an arc lies on no path; 2: a run failed, an "
                                "edge is missing, a path is unpaired or an input is refused.");

  // Read the set and its groups
  std::vector<double> slews = {10, 80};
  if (vm.count("slew")) slews = vm["slew"].as<std::vector<double>>();
  require_positive(slews, "slew");
  if (!(vm["tmax"].as<double>() > 0)) throw po::error("--tmax must be over 0");
  const auto start = std::chrono::steady_clock::now();
  const std::string corner = vm["corner"].as<std::string>();
  const std::string flavour = vm["flavour"].as<std::string>();
  const auto kit = chr::kit_set(flavour, corner);
  const std::string set = flavour + "/" + corner;
  const auto cat = chr::read_catalogue(vm["catalogue"].as<std::string>(), flavour);
  const std::string design = vm["design"].as<std::string>();
  const std::string out = vm["out"].as<std::string>() + "/" + flavour + "/" + corner;
  const auto groups = read_groups(design + "/groups.csv");
  const auto plan = plan_groups(groups, cat, design, vm["libs"].as<std::string>(), kit, read_pending_keys(vm["pending"].as<std::string>()));

  // Report the plan
  for (const auto& g : plan.gated) std::cout << "paths_groups " << set << ": group " << g.group.name << " gated on " << g.library << "\n";
  for (const auto& l : plan.left_out) {
    std::cout << "paths_groups " << set << ": group " << l.group.name << " left out, " << l.cell << " has no library (" << l.key
              << " in signoff/pending); its " << l.paths.size() << " paths are not timed:\n";
    for (const auto& p : l.paths) std::cout << "  " << p << "\n";
  }
  if (vm["plan"].as<bool>()) return 0;
  if (plan.gated.empty()) throw InputError(design, 0, "no group is left to gate at " + set);
  check_libraries(plan.libraries);

  // Map each group
  std::vector<GroupRun> runs;
  for (const auto& g : plan.gated) {
    GroupRun r;
    r.gated = g;
    r.base = design + "/" + g.group.name;
    r.out = out + "/" + g.group.name;
    std::cout << "paths: Yosys maps " << r.base << ".v onto " << g.library << "\n" << std::flush;
    r.netlist = map_group(g, design, r.out);
    runs.push_back(std::move(r));
  }

  // Write the wires and stop
  const std::string setrc = vm["setrc"].as<std::string>();
  const auto program = [](const GroupRun& r) {
    return "tla paths groups --write-wires (group " + r.gated.group.name + ", seed " + std::to_string(r.gated.group.seed) + ")";
  };
  if (vm["write-wires"].as<bool>()) {
    if (!plan.left_out.empty()) throw InputError(design, 0, "the wires are written with every group present");
    for (const auto& r : runs) {
      write_file_atomic(r.base + ".spef", wires_text(r.netlist, cat, r.gated.group.seed, setrc, true, program(r)));
      std::cout << "wrote " << r.base << ".spef\n";
    }
    return 0;
  }

  // Hold wires to the generator
  for (auto& r : runs) {
    if (read_text_file(r.base + ".spef") != wires_text(r.netlist, cat, r.gated.group.seed, setrc, true, program(r)))
      throw InputError(r.base + ".spef", 0, "the committed wires are not what tla paths groups --write-wires writes for " + r.netlist.file +
                                                " (did the mapping change?)");
    r.wires = rc::read_spef_file(r.base + ".spef");
  }

  // Read thresholds and models
  std::map<std::string, double> area;
  const std::string cells_dir = vm["cells"].as<std::string>() + "/" + corner;
  const auto th = chr::thresholds_of(chr::read_header_json(cells_dir + "/" + kit.header_file(), area));
  const auto levels = edge_levels(th);
  DeckSetup setup;
  setup.models = kit.models;
  for (const auto& r : runs) setup.cell_netlists[r.gated.cell] = absolute_path(cells_dir + "/" + r.gated.cell + ".sp");
  setup.thresholds = th;
  setup.tmax_ps = vm["tmax"].as<double>();
  setup.ideal_inputs = true;
  setup.operating_point = true;

  // List each group's paths a slew
  for (auto& r : runs) {
    std::set<std::string> inputs;
    for (const auto& p : r.netlist.ports)
      if (p.input) inputs.insert(p.name);
    for (double slew : slews) {
      const std::string folder = r.out + "/sta_" + chr::slew_name(slew);
      fs::create_directories(folder);
      const std::string log = folder + "/paths.log";
      run_sta(vm["tcl"].as<std::string>(),
              {{"TLA_LIBERTY", absolute_path(r.gated.library)}, {"TLA_VERILOG", absolute_path(r.netlist.file)}, {"TLA_TOP", r.gated.group.top},
               {"TLA_SPEF", absolute_path(r.base + ".spef")}, {"TLA_SDC", absolute_path(r.base + ".sdc")}, {"TLA_SLEW_PS", format_number(slew)}},
              log);
      r.sta[slew] = read_sta_paths(read_text_file(log), log, inputs);
    }
    std::cout << "paths: OpenSTA lists " << r.sta[slews[0]].size() << " paths of group " << r.gated.group.name << " a slew\n";
    if (vm["list"].as<bool>())
      for (double slew : slews)
        for (const auto& p : r.sta[slew]) std::cout << r.gated.group.name << " " << format_number(slew) << " ps: " << p.signature() << "\n";
  }

  // Check coverage a slew
  std::vector<ArcEdge> arcs;
  for (const auto& path : plan.libraries) {
    const auto a = library_arcs(liberty::read_library_file(path));
    arcs.insert(arcs.end(), a.begin(), a.end());
  }
  std::set<ArcEdge> left_off;
  for (double slew : slews) {
    std::set<ArcEdge> crossed;
    for (const auto& r : runs) {
      const auto c = path_arcs(r.sta.at(slew), r.netlist, cat);
      crossed.insert(c.begin(), c.end());
    }
    for (const auto& a : uncovered(arcs, crossed)) {
      std::cout << "uncovered at " << format_number(slew) << " ps: " << a.name() << " lies on no path that OpenSTA lists\n";
      left_off.insert(a);
    }
  }
  const auto uncovered_count = left_off.size();
  std::cout << "paths: " << arcs.size() << " arcs and output edges in " << plan.libraries.size() << " libraries, " << uncovered_count
            << " off the listed paths at a slew\n";
  if (vm["list"].as<bool>()) return uncovered_count ? 1 : 0;

  // Read each group's stimulus and pairing
  for (auto& r : runs) {
    r.stimulus = read_stimulus(r.base + ".events.csv", r.base + ".state.csv", kSettlePs);
    r.pairing = read_pairing(r.base + ".pairing.csv");
    r.fanin = fanin_ports(r.netlist, cat);
  }

  // Simulate each group a slew
  const std::string deck_template = spice::read_template(vm["deck"].as<std::string>());
  std::vector<spice::RunSpec> specs;
  for (auto& r : runs)
    for (double slew : slews) {
      setup.slew_ps = slew;
      r.decks[slew] = path_deck(deck_template, r.netlist, cat, r.wires, r.stimulus, setup);
      spice::RunSpec spec;
      spec.id = r.gated.group.name + "_" + chr::slew_name(slew);
      spec.deck = r.decks[slew].text;
      spec.spiceinit = chr::spiceinit();
      spec.inputs = r.decks[slew].inputs;
      spec.tstop_ps = r.decks[slew].tstop_ps;
      specs.push_back(spec);
    }
  spice::RunLimits limits;
  limits.workers = vm["workers"].as<int>();
  limits.max_points = vm["max-points"].as<long>();
  spice::run_all(out + "/runs", specs, limits, "paths_groups");

  // Pair, measure and judge
  std::vector<std::vector<std::string>> rows;
  std::vector<PinArrival> all;
  int listed = 0, timed = 0, failed = 0;
  std::optional<PinArrival> worst;
  double worst_pct = 0, worst_slew = 0;
  std::string worst_group;
  for (const auto& r : runs)
    for (double slew : slews) {
      const std::string waves_path = out + "/runs/" + r.gated.group.name + "_" + chr::slew_name(slew) + "/" + setup.waves;
      const auto waves = read_waves(read_text_file(waves_path), waves_path);
      const auto& deck = r.decks.at(slew);
      const auto c = compare_paths(r.sta.at(slew), r.pairing, r.stimulus, waves, deck.node, deck.source, deck.outputs, levels, &r.fanin);
      for (const auto& u : c.unpaired) std::cout << "unpaired at " << format_number(slew) << " ps: " << u << "\n";
      for (const auto& m : c.missing) std::cout << "missing at " << format_number(slew) << " ps: " << m << "\n";
      failed += static_cast<int>(c.unpaired.size() + c.missing.size());
      for (const auto& a : c.arrivals)
        rows.push_back({r.gated.group.name, format_number(slew), a.path, a.pin, a.rise ? "rise" : "fall", format_number(a.sta_ps),
                        format_number(a.spice_ps), format_number(a.error_pct)});
      all.insert(all.end(), c.arrivals.begin(), c.arrivals.end());
      listed += c.paths;
      timed += c.timed_paths;
      const auto g = judge(c.arrivals, c.timed_paths, kLimitPct);
      if (g.worst && (!worst || std::abs(g.worst_pct) > std::abs(worst_pct))) {
        worst = g.worst;
        worst_pct = g.worst_pct;
        worst_slew = slew;
        worst_group = r.gated.group.name;
      }
      std::cout << "paths_groups " << set << " " << r.gated.group.name << " at " << format_number(slew) << " ps: " << g.paths << " paths, "
                << g.pins << " pins";
      if (g.worst) std::cout << ", worst " << signed_pct(g.worst_pct) << " at " << g.worst->pin << " on path " << g.worst->path;
      std::cout << "\n";
      for (const auto& m : g.misses) std::cout << m << " (group " << r.gated.group.name << ", slew " << format_number(slew) << " ps)\n";
    }

  // Judge the set
  write_result_csv(out + "/arrivals.csv", {"group", "slew_ps", "path", "pin", "edge", "sta_ps", "spice_ps", "error_pct"}, rows);
  const auto gate = judge(all, timed, kLimitPct);
  const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  std::cout << "paths: " << out << "/arrivals.csv, " << format_number(std::round(seconds * 10) / 10) << " s\n";
  if (worst)
    std::cout << "paths_groups at " << set << ": worst " << signed_pct(worst_pct) << " at " << worst->pin << " on path " << worst->path
              << " at " << format_number(worst_slew) << " ps (group " << worst_group << "), " << runs.size() << " groups gated, "
              << plan.left_out.size() << " left out, " << format_number(std::round(seconds * 10) / 10) << " s\n";
  std::cout << "listed_paths = " << listed << "\ntimed_paths = " << gate.paths << "\ntimed_pins = " << gate.pins
            << "\npath_error_max_pct = " << format_number(std::abs(gate.worst_pct)) << "\npath_misses = " << gate.misses.size()
            << "\narc_edges = " << arcs.size() << "\narc_edges_uncovered = " << uncovered_count << "\ngroups_gated = " << runs.size()
            << "\ngroups_left_out = " << plan.left_out.size() << "\n";
  if (failed) return 2;
  return gate.misses.empty() && uncovered_count == 0 ? 0 : 1;
}

}  // namespace tla::paths
