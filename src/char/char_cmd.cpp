// tla intake, char, liberty and char-report
#include <boost/program_options.hpp>
#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>
#include <unistd.h>

#include "commands.hpp"
#include "char/arcs.hpp"
#include "char/catalogue.hpp"
#include "char/delay.hpp"
#include "char/groups.hpp"
#include "char/kit.hpp"
#include "spice/runner.hpp"
#include "liberty/writer.hpp"
#include "spice/deck.hpp"
#include "util/csv.hpp"
#include "util/cli.hpp"
#include "util/error.hpp"
#include "util/progress.hpp"

namespace po = boost::program_options;
namespace fs = std::filesystem;

namespace tla::chr {

namespace {

// Bound the midpoints at half of the 5% or 2 ps that the library is judged by, so that a fresh simulation's own
// scatter still leaves room.
constexpr double kBetweenPct = 2.5, kBetweenPs = 1.0;
constexpr int kRefineRounds = 2;
// Double an edge's settling allowance at most twice, because an output that has not settled after four times its
// allowance is a fault of the cell or the deck.
constexpr int kSettleDoublings = 2;
// Step at most 2 ps, because 0.5 ps moved no delay by more than 0.09 ps.
constexpr double kTmaxPs = 2;
constexpr double kPinCapSlewPs = 20;

// Name the result files
const char* const kResultFiles[] = {"measurements.csv", "pin_caps.csv", "grid.csv", "between_misses.csv", "summary.csv"};

void add_common(po::options_description& o) {
  o.add_options()("help", "this text")("catalogue", po::value<std::string>()->default_value("cells/asap7_seq.json"), "the cell catalogue")(
      "flavour", po::value<std::string>()->default_value("R"), "flavour name: R, L or SL")(
      "corner", po::value<std::string>()->default_value("tt"), "corner name: tt, ss or ff");
}

// The set the options name, refused before anything is read
KitSet set_of(const po::variables_map& vm) { return kit_set(vm["flavour"].as<std::string>(), vm["corner"].as<std::string>()); }

std::string grid_name(double slew, double load) { return slew_name(slew) + "_c" + format_number(load); }

// Double loads up to max_capacitance
std::vector<double> load_axis(double max_ff) {
  std::vector<double> out;
  for (int k = 6; k >= 0; --k) out.push_back(max_ff / std::pow(2.0, k));
  return out;
}

void insert_sorted(std::vector<double>& axis, double v) {
  for (double x : axis)
    if (std::abs(x - v) <= 1e-9 * v) return;
  axis.push_back(v);
  std::sort(axis.begin(), axis.end());
}

}  // namespace

int cmd_intake(int argc, char** argv) {
  po::options_description o("tla intake");
  add_common(o);
  o.add_options()("out", po::value<std::string>()->default_value("build/cells"), "folder; the set's files go to OUT/CORNER")(
      "shipped", po::value<std::string>(), "the shipped library whose header is read, no table of it (default: the set's SEQ library)")(
      "lef", po::value<std::string>(), "LEF of the cells (default: the flavour's)")(
      "check-deck", po::value<std::string>()->default_value("decks/intake_check.sp"), "deck template of the one-point proof")(
      "workers", po::value<int>()->default_value(0), "parallel ngspice runs (0: the cores this process may use)");
  const auto vm = parse_options(argc, argv, o,
                        "Finds each catalogue cell in the kit netlist, prepares it for ngspice and proves it by a one-point run; "
                        "reads the shipped header, max_capacitance and the LEF area.");
  const KitSet set = set_of(vm);
  const auto cat = read_catalogue(vm["catalogue"].as<std::string>(), set.flavour);
  const std::string out = vm["out"].as<std::string>() + "/" + set.corner;
  const std::string& netlist_path = set.netlist;
  const std::string netlist = read_text_file(netlist_path);
  const auto ports = subckt_ports(netlist);
  fs::create_directories(out);

  // Remove the earlier header, which is written last, so that a later step finds one only after a whole intake.
  fs::remove(out + "/" + set.header_file());

  // List the kit's cells
  std::vector<std::string> present, absent;
  for (const auto& cell : cat.cells) {
    const auto it = ports.find(cell.name);
    if (it == ports.end()) {
      absent.push_back(cell.name);
      std::cout << "absent " << cell.name << ": not in " << netlist_path << ", listed and left out\n";
      continue;
    }
    if (it->second != cell.ports) {
      std::string kit;
      for (const auto& p : it->second) kit += " " + p;
      throw InputError(cat.path, 0, cell.name + ": the catalogue's ports differ from the kit netlist's:" + kit);
    }
    present.push_back(cell.name);
  }
  std::string absent_text = "# cells of the catalogue that the kit netlist lacks (written by tla intake)\n";
  for (const auto& a : absent) absent_text += a + "\n";
  write_file_atomic(out + "/" + set.absent_file(), absent_text);

  // Read the shipped header
  const std::string shipped = vm.count("shipped") ? expand_env(vm["shipped"].as<std::string>(), "shipped") : set.shipped;
  const auto header = read_shipped_header(shipped, present);
  const auto th = thresholds_of(header);

  // Prepare and prove each cell
  const std::string check_template = spice::read_template(vm["check-deck"].as<std::string>());
  const std::string& models = set.models;
  std::vector<spice::RunSpec> specs;
  for (const auto& name : present) {
    const std::string path = out + "/" + name + ".sp";
    write_file_atomic(path, prepare_cell(netlist, netlist_path, name));
    const auto& cell = cat.cell(name);
    std::string sources, outputs, figures_text;
    spice::RunSpec spec;
    for (const auto& pin : cell.pins) {
      if (pin.direction == "input") sources += "V" + pin.name + " " + pin.name + " 0 0\n";
      else {
        outputs += "meas tran level_" + pin.name + " find v(" + pin.name + ") at=19p\n";
        spec.figures.push_back("level_" + pin.name);
      }
    }
    if (!sources.empty()) sources.pop_back();
    if (!outputs.empty()) outputs.pop_back();
    spec.id = "check_" + name;
    spec.deck = spice::fill(check_template,
                            {{"models", models}, {"netlist", absolute_path(path)}, {"vdd", format_number(th.vdd)}, {"temp", format_number(th.temp)}, {"sources", sources},
                             {"instance", instance_line(cell)}, {"measures", outputs}},
                            "intake_check.sp");
    spec.spiceinit = spiceinit();
    spec.inputs = {absolute_path(path), models};
    spec.tstop_ps = 20;
    specs.push_back(spec);
  }
  spice::RunLimits limits;
  limits.workers = vm["workers"].as<int>();
  spice::run_all(out + "/proof", specs, limits, "intake");
  for (const auto& name : present) std::cout << "prepared " << name << ": " << out << "/" << name << ".sp, proven by a one-point run\n";

  // Read each cell's area
  const std::string lef_path = vm.count("lef") ? expand_env(vm["lef"].as<std::string>(), "lef") : set.lef;
  const std::string lef = read_text_file(lef_path);
  std::map<std::string, double> area;
  for (const auto& name : present) area[name] = lef_area(lef, lef_path, name);
  write_header_json(out + "/" + set.header_file(), header, area);
  std::cout << "header of " << header.library << " read into " << out << "/" << set.header_file() << "\n";
  std::cout << "cells_present = " << present.size() << "\ncells_absent = " << absent.size() << "\n";
  return 0;
}

int cmd_char(int argc, char** argv) {
  po::options_description o("tla char");
  add_common(o);
  o.add_options()("cell", po::value<std::vector<std::string>>(), "cells to characterise (default: those the catalogue marks)")(
      "cells", po::value<std::string>()->default_value("build/cells"), "intake's folder")(
      "out", po::value<std::string>()->default_value("build/char"), "folder of run folders and measurements")(
      "deck", po::value<std::string>()->default_value("decks/arc_delay.sp"), "arc deck template")(
      "pin-cap-deck", po::value<std::string>()->default_value("decks/pin_cap.sp"), "pin capacitance deck template")(
      "workers", po::value<int>()->default_value(0), "parallel ngspice runs (0: the cores this process may use)")(
      "max-points", po::value<long>()->default_value(20000), "time points a run may take")(
      "plan", po::value<std::string>(), "write the run folders and a job list (one ngspice command a line) to this file, run nothing")(
      "collect", "read the planned run folders once their jobs have run, and go on as a local run would");
  const auto vm = parse_options(argc, argv, o,
                        "Characterises each cell's arcs on its grid, with points added where the between-point check needs "
                        "them, and its input pin capacitances. With --plan and --collect the runs go to other hosts: a "
                        "round of added points needs --plan and --collect again.");
  const KitSet set = set_of(vm);
  const std::string& corner = set.corner;
  const std::string& models = set.models;
  const auto cat = read_catalogue(vm["catalogue"].as<std::string>(), set.flavour);

  // Read the header and decks
  const std::string cells_dir = vm["cells"].as<std::string>() + "/" + corner;
  const std::string header_json = cells_dir + "/" + set.header_file();
  std::map<std::string, double> area;
  const auto header = read_header_json(header_json, area);
  const auto th = thresholds_of(header);
  const std::string deck_template = spice::read_template(vm["deck"].as<std::string>());
  const std::string cap_template = spice::read_template(vm["pin-cap-deck"].as<std::string>());

  // Run here, plan or collect
  spice::RunLimits limits;
  limits.workers = vm["workers"].as<int>();
  limits.max_points = vm["max-points"].as<long>();
  if (vm.count("plan") && vm.count("collect")) throw InputError("tla char", 0, "--plan and --collect go in separate runs");
  if (vm.count("plan")) {
    limits.mode = spice::RunMode::plan;
    limits.jobs = vm["plan"].as<std::string>();
  }
  if (vm.count("collect")) limits.mode = spice::RunMode::collect;

  // Name the cells
  std::vector<std::string> names;
  if (vm.count("cell")) names = vm["cell"].as<std::vector<std::string>>();
  else
    for (const auto& c : cat.cells)
      if (c.characterised) names.push_back(c.name);

  // Check every cell before the first run, so that a cell late in the list cannot fail after hours of runs.
  std::string absent;
  for (const auto& name : names) {
    const auto& cell = cat.cell(name);
    if (!fs::exists(cells_dir + "/" + name + ".sp")) {
      absent += " " + name;
      continue;
    }
    for (const auto& arc : cell.arcs) header.max_capacitance_of(name, arc.pin, header_json);
  }
  if (!absent.empty())
    throw InputError(cells_dir, 0, "no prepared netlist of" + absent + " (absent from the kit? see " + cells_dir + "/" + set.absent_file() + ")");

  // Remove the cells' earlier results, so that a failed run leaves none that tla liberty would take.
  for (const auto& name : names)
    for (const char* file : kResultFiles) fs::remove(vm["out"].as<std::string>() + "/" + corner + "/" + name + "/" + file);
  if (limits.mode == spice::RunMode::plan) write_file_atomic(limits.jobs, "");

  // Characterise each cell
  int failed = 0;
  for (const auto& name : names) {
    const auto& cell = cat.cell(name);
    const auto start = std::chrono::steady_clock::now();
    const double cpu_start = spice::children_cpu_seconds();
    spice::RunCount count;
    const std::string netlist = absolute_path(cells_dir + "/" + name + ".sp");
    const std::string out = vm["out"].as<std::string>() + "/" + corner + "/" + name;
    fs::create_directories(out);

    std::vector<Measurement> rows;
    std::map<std::string, BetweenCheck> checks;
    GridAxes axes;
    for (const auto& arc : cell.arcs) {
      std::vector<double> index_1 = {5, 10, 20, 40, 80, 160, 320};
      std::vector<double> index_2 = load_axis(header.max_capacitance.at(name).at(arc.pin));
      std::vector<std::string> states;
      for (const auto& s : arc.side_states) states.push_back(s.name);

      // Measure the grid, refining misses
      std::map<std::string, int> doublings;
      for (int round = 0;; ++round) {
        std::set<std::pair<double, double>> points;
        for (double s : index_1)
          for (double c : index_2) points.insert({s, c});
        for (double s : midpoints(index_1))
          for (double c : midpoints(index_2)) points.insert({s, c});

        // Run every point, doubling the settling allowance of an output that had not settled
        std::map<std::string, ArcPlan> plans;
        std::map<std::string, std::map<std::string, double>> results;
        size_t made = 0;
        for (int attempt = 0;; ++attempt) {
          std::vector<spice::RunSpec> specs;
          std::map<std::string, std::string> point_of;
          plans.clear();
          for (const auto& side : arc.side_states)
            for (const auto& [slew, load] : points) {
              const std::string point = arc.key() + "_" + side.name + "_" + grid_name(slew, load);
              const int doubled = doublings[point];
              const auto plan = plan_arc(cell, arc, side, th, slew, load, std::pow(2.0, doubled));
              spice::RunSpec spec;
              spec.id = point + (doubled ? "_settle" + std::to_string(1 << doubled) : "");
              spec.deck = arc_deck(deck_template, plan, cell, th, models, netlist, kTmaxPs);
              spec.spiceinit = spiceinit();
              spec.inputs = {netlist, models};
              spec.figures = {"delay_1", "transition_1", "before_1", "after_1", "delay_2", "transition_2", "before_2", "after_2"};
              spec.tstop_ps = plan.tstop_ps;
              spec.check = [plan, th](const std::map<std::string, double>& figures) { arc_result(figures, plan, th); };
              plans[spec.id] = plan;
              point_of[spec.id] = point;
              specs.push_back(spec);
            }
          std::map<std::string, std::string> unsettled;
          spice::RunLimits attempt_limits = limits;
          attempt_limits.retried = attempt < kSettleDoublings && limits.mode == spice::RunMode::local ? &unsettled : nullptr;
          spice::RunCount attempt_count;
          results = spice::run_all(out + "/runs", specs, attempt_limits, "char " + name + " " + arc.key(), &attempt_count);
          // Count every run, and as reused only the folders that this command did not make
          count.run += attempt_count.run;
          if (unsettled.empty()) {
            count.reused += attempt_count.reused - made;
            break;
          }
          made += attempt_count.run - unsettled.size();
          std::cout << "char " << name << " " << arc.key() << ": " << unsettled.size()
                    << " runs had not settled; they run again with twice the settling allowance\n";
          for (const auto& [id, reason] : unsettled) ++doublings[point_of.at(id)];
        }
        if (limits.mode == spice::RunMode::plan) break;
        std::vector<Measurement> arc_rows;
        for (const auto& [id, plan] : plans) {
          const auto r = arc_result(results.at(id), plan, th);
          for (int k = 0; k < 2; ++k)
            arc_rows.push_back({plan.arc, plan.side_state, plan.slew_ps, plan.load_ff, k + 1, plan.events[k].edge, r.delay_ps[k],
                                r.transition_ps[k]});
        }
        const auto tables = arc_tables(arc_rows, arc.key(), states, index_1, index_2);
        const auto check = check_between(tables, arc_rows, arc.key(), states, kBetweenPct, kBetweenPs);
        std::cout << "char " << name << " " << arc.key() << ": round " << round << ", grid " << index_1.size() << "x"
                  << index_2.size() << ", between-point error max " << format_number(check.error_max_pct) << " % ("
                  << format_number(check.error_max_ps) << " ps), " << check.misses.size() << " midpoints over "
                  << kBetweenPct << " % and " << kBetweenPs << " ps\n";
        if (check.misses.empty() || round == kRefineRounds) {
          rows.insert(rows.end(), arc_rows.begin(), arc_rows.end());
          checks[arc.key()] = check;
          axes[arc.key()] = {index_1, index_2};
          break;
        }
        for (const auto& m : check.misses) {
          insert_sorted(index_1, m.slew_ps);
          insert_sorted(index_2, m.load_ff);
        }
      }
    }

    // Measure each input's capacitance
    std::vector<spice::RunSpec> cap_specs;
    for (const auto& pin : cell.inputs()) {
      const auto plan = plan_pin_cap(cell, pin, th, kPinCapSlewPs);
      spice::RunSpec spec;
      spec.id = "pin_cap_" + pin;
      spec.deck = pin_cap_deck(cap_template, plan, th, models, netlist, instance_line(cell), kTmaxPs);
      spec.spiceinit = spiceinit();
      spec.inputs = {netlist, models};
      spec.figures = {"charge_rise", "charge_fall"};
      spec.tstop_ps = plan.tstop_ps;
      const double vdd = th.vdd;
      spec.check = [pin, vdd](const std::map<std::string, double>& figures) {
        pin_cap_of(pin, figures.at("charge_rise"), figures.at("charge_fall"), vdd);
      };
      cap_specs.push_back(spec);
    }
    const auto cap_results = spice::run_all(out + "/runs", cap_specs, limits, "char " + name + " pin capacitance", &count);
    if (limits.mode == spice::RunMode::plan) continue;
    std::vector<PinCap> caps;
    for (const auto& pin : cell.inputs()) {
      const auto& f = cap_results.at("pin_cap_" + pin);
      caps.push_back(pin_cap_of(pin, f.at("charge_rise"), f.at("charge_fall"), th.vdd));
    }

    // Write the results
    write_measurements(out + "/measurements.csv", rows);
    write_pin_caps(out + "/pin_caps.csv", caps);
    write_grid(out + "/grid.csv", axes);
    std::vector<std::vector<std::string>> misses;
    for (const auto& [arc, check] : checks) {
      for (const auto& m : check.misses)
        misses.push_back({arc, m.table, format_number(m.slew_ps), format_number(m.load_ff), format_number(m.table_ps),
                          format_number(m.measured_ps), format_number(m.error_pct())});
      std::cout << name << " " << arc << ": between_error_max_pct = " << format_number(check.error_max_pct) << "\n";
      if (!check.misses.empty()) {
        ++failed;
        std::cout << "miss between " << name << "/" << arc << ": " << check.misses.size() << " midpoints over " << kBetweenPct
                  << " % and " << kBetweenPs << " ps after " << kRefineRounds << " rounds of added points; the arc stays out of the library\n";
      }
    }
    write_result_csv(out + "/between_misses.csv", {"arc", "table", "slew_ps", "load_ff", "table_ps", "measured_ps", "error_pct"}, misses);
    for (const auto& c : caps)
      std::cout << name << " pin " << c.pin << ": rise_capacitance " << format_number(c.rise_ff) << " fF, fall_capacitance "
                << format_number(c.fall_ff) << " fF\n";

    // Record wall and CPU time
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    const double cpu = spice::children_cpu_seconds() - cpu_start;
    const int workers = resolve_workers(limits.workers);
    double between_max = 0;
    std::string grid_text;
    for (const auto& [arc, check] : checks) between_max = std::max(between_max, check.error_max_pct);
    for (const auto& [arc, ax] : axes) grid_text += (grid_text.empty() ? "" : " ") + std::to_string(ax.first.size()) + "x" + std::to_string(ax.second.size());
    write_result_csv(out + "/summary.csv",
                     {"cell", "arcs", "grid", "runs", "runs_reused", "wall_s", "ngspice_cpu_s", "workers", "between_error_max_pct"},
                     {{name, std::to_string(cell.arcs.size()), grid_text, std::to_string(count.run), std::to_string(count.reused),
                       format_number(seconds), format_number(cpu), std::to_string(workers), format_number(between_max)}});
    std::cout << "char " << name << ": " << count.run << " runs (" << count.reused << " reused) in " << format_number(std::round(seconds * 10) / 10)
              << " s on " << workers << " workers, ngspice CPU " << format_number(std::round(cpu * 10) / 10) << " s\n";
  }
  if (limits.mode == spice::RunMode::plan) std::cout << "planned: run each line of " << limits.jobs << ", then tla char --collect\n";
  return failed ? 1 : 0;
}

int cmd_liberty(int argc, char** argv) {
  po::options_description o("tla liberty");
  add_common(o);
  o.add_options()("cell", po::value<std::vector<std::string>>(), "cells (default: those the catalogue marks)")(
      "cells", po::value<std::string>()->default_value("build/cells"), "intake's folder")(
      "char", po::value<std::string>()->default_value("build/char"), "the characteriser's folder")(
      "out", po::value<std::string>()->default_value("build/lib"), "folder; one library per cell in OUT/CORNER");
  const auto vm = parse_options(argc, argv, o, "Writes one whole Liberty library per cell from the measurements.");
  const KitSet set = set_of(vm);
  const std::string& corner = set.corner;
  const auto cat = read_catalogue(vm["catalogue"].as<std::string>(), set.flavour);
  std::map<std::string, double> area;
  const std::string header_json = vm["cells"].as<std::string>() + "/" + corner + "/" + set.header_file();
  const auto header = read_header_json(header_json, area);
  // Name the cells
  std::vector<std::string> names;
  if (vm.count("cell")) names = vm["cell"].as<std::vector<std::string>>();
  else
    for (const auto& c : cat.cells)
      if (c.characterised) names.push_back(c.name);

  // Check every area first
  for (const auto& name : names) {
    cat.cell(name);
    if (!area.count(name)) throw InputError(header_json, 0, "no area of " + name + " (tla intake reads it from the LEF)");
  }

  for (const auto& name : names) {
    const auto& cell = cat.cell(name);
    const std::string dir = vm["char"].as<std::string>() + "/" + corner + "/" + name;
    std::vector<long> lines;
    const auto rows = read_measurements(dir + "/measurements.csv", &lines);
    const auto caps = read_pin_caps(dir + "/pin_caps.csv");
    const auto grid = read_grid(dir + "/grid.csv");
    const CsvTable misses = read_result_csv(dir + "/between_misses.csv");
    std::set<std::string> missed;
    for (size_t i = 0; i < misses.rows.size(); ++i) missed.insert(misses.cell(i, "arc"));

    // Write the library header
    liberty::Library lib = header_library(header);
    lib.name = name + "_" + corner;
    lib.comment = "Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of " + name +
                  " at corner " + corner + "; header attributes as read from " + fs::path(header.path).filename().string() +
                  ". Generated file: make lib FLAVOURS=" + set.flavour + " rebuilds it, make libraries copies it to liberty/" + corner + ".";

    // Fill capacitances and tables
    liberty::Cell lc = liberty_cell(cell);
    lc.area = area.at(name);
    for (auto& lp : lc.pins) {
      if (lp.direction == "internal") continue;
      const auto& p = cell.pin(lp.name);
      if (p.direction == "input") {
        bool found = false;
        for (const auto& c : caps)
          if (c.pin == p.name) {
            lp.rise_capacitance = c.rise_ff;
            lp.fall_capacitance = c.fall_ff;
            lp.capacitance = std::max(c.rise_ff, c.fall_ff);
            found = true;
          }
        if (!found) throw InputError(dir + "/pin_caps.csv", 0, "no capacitance of pin " + p.name);
      } else {
        lp.max_capacitance = header.max_capacitance_of(name, p.name, header_json);
        for (const auto& arc : cell.arcs) {
          if (arc.pin != p.name) continue;
          if (missed.count(arc.key())) {
            std::cout << "left out " << name << " " << arc.key() << ": its between-point check missed (" << dir << "/between_misses.csv)\n";
            continue;
          }
          const auto axes = grid.find(arc.key());
          if (axes == grid.end()) throw InputError(dir + "/grid.csv", 0, "no axes of " + arc.key());
          const auto& [index_1, index_2] = axes->second;
          check_on_grid(rows, lines, dir + "/measurements.csv", arc.key(), index_1, index_2);
          std::vector<std::string> states;
          for (const auto& s : arc.side_states) states.push_back(s.name);
          const auto tables = arc_tables(rows, arc.key(), states, index_1, index_2);
          liberty::Timing t;
          t.related_pin = arc.related_pin;
          t.timing_type = arc.timing_type;
          t.timing_sense = arc.timing_sense;
          t.cell_rise = tables.cell_rise;
          t.cell_fall = tables.cell_fall;
          t.rise_transition = tables.rise_transition;
          t.fall_transition = tables.fall_transition;
          lp.timings.push_back(t);
        }
      }
    }
    lib.cells.push_back(lc);
    const std::string path = vm["out"].as<std::string>() + "/" + corner + "/" + name + ".lib";
    write_file_atomic(path, liberty::write_library(lib));
    std::cout << "wrote " << path << "\n";
  }
  return 0;
}

int cmd_char_report(int argc, char** argv) {
  po::options_description o("tla char-report");
  o.add_options()("help", "this text")("catalogue", po::value<std::string>()->default_value("cells/asap7_seq.json"), "the cell catalogue")(
      "flavour", po::value<std::vector<std::string>>(), "flavours of the report, in its order (default: every flavour of the kit)")(
      "corner", po::value<std::vector<std::string>>(), "corners of the report, in its order (default: every corner of the kit)")(
      "char", po::value<std::string>()->default_value("build/char"), "the characteriser's folder")(
      "out", po::value<std::string>()->default_value("build/report/char.md"), "the report")(
      "made-by", po::value<std::string>()->required(), "a line naming the command, commit and tool versions");
  const auto vm = parse_options(argc, argv, o,
                                "Writes the characterisation report over the sets, each flavour at each corner: runs, wall time, "
                                "ngspice CPU time and between-point error per cell and set.");
  const std::vector<std::string> flavours = vm.count("flavour") ? vm["flavour"].as<std::vector<std::string>>() : kit_flavours();
  const std::vector<std::string> corners = vm.count("corner") ? vm["corner"].as<std::vector<std::string>>() : kit_corners();
  for (const auto& flavour : flavours)
    for (const auto& corner : corners) kit_set(flavour, corner);
  const auto list = [](const std::vector<std::string>& names) {
    std::string text;
    for (const auto& name : names) text += (text.empty() ? "" : ", ") + name;
    return text;
  };
  std::ostringstream md, totals;
  md << "# Characterisation\n\n" << vm["made-by"].as<std::string>() << "\n\n"
     << "The cells are characterised in the flavours " << list(flavours) << " at the corners " << list(corners)
     << ". Each flavour has its own kit netlist and cell names, each corner its own model card, and each set takes the supply, "
     << "temperature and thresholds of its shipped library. Wall time is that of `tla char` for the cell; ngspice CPU is the sum "
     << "of the CPU time of its ngspice runs. Runs reused are run folders whose deck and inputs were unchanged since an "
     << "earlier run. A run whose output had not settled runs again with twice its settling allowance, and each such run "
     << "counts. The between-point error is the largest over the cell's tables at the midpoints of the grid.\n\n"
     << "| corner | cell | arcs | grid | runs | runs reused | wall (s) | ngspice CPU (s) | workers | CPU / (wall x workers) | "
        "between-point error max (%) |\n|---|---|---|---|---|---|---|---|---|---|---|\n";

  // Write a row a cell and set
  double all_wall = 0, all_cpu = 0;
  for (const auto& flavour : flavours) {
    const auto cat = read_catalogue(vm["catalogue"].as<std::string>(), flavour);
    for (const auto& corner : corners) {
      double wall = 0, cpu = 0;
      int cells = 0;
      for (const auto& cell : cat.cells) {
        if (!cell.characterised) continue;
        const CsvTable t = read_result_csv(vm["char"].as<std::string>() + "/" + corner + "/" + cell.name + "/summary.csv");
        if (t.rows.size() != 1) throw InputError(t.path, 0, "one row expected");
        const double w = t.number(0, "wall_s"), c = t.number(0, "ngspice_cpu_s"), workers = t.number(0, "workers");
        wall += w;
        cpu += c;
        ++cells;
        md << "| " << corner << " | " << cell.name << " | " << t.cell(0, "arcs") << " | " << t.cell(0, "grid") << " | " << t.cell(0, "runs")
           << " | " << t.cell(0, "runs_reused") << " | " << format_fixed(w, 1) << " | " << format_fixed(c, 1) << " | " << t.cell(0, "workers")
           << " | " << format_fixed(c / (w * workers), 2) << " | " << format_fixed(t.number(0, "between_error_max_pct"), 2) << " |\n";
      }
      if (cells == 0) throw InputError(cat.path, 0, "no characterised cell");
      totals << "Flavour " << flavour << " at corner " << corner << ", all " << cells << " cells: " << format_fixed(wall, 1) << " s wall, "
             << format_fixed(cpu, 1) << " s of ngspice CPU.\n\n";
      all_wall += wall;
      all_cpu += cpu;
    }
  }
  totals << "All " << flavours.size() * corners.size() << " sets: " << format_fixed(all_wall, 1) << " s wall, " << format_fixed(all_cpu, 1)
         << " s of ngspice CPU.\n";
  md << "\n" << totals.str();
  write_file_atomic(vm["out"].as<std::string>(), md.str());
  std::cout << "wrote " << vm["out"].as<std::string>() << "\n";
  return 0;
}

}  // namespace tla::chr
