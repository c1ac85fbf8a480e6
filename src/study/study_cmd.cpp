// tla audit, tla audit-report
#include <boost/program_options.hpp>
#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <mutex>
#include <set>
#include <sstream>
#include <thread>
#include <unistd.h>

#include "commands.hpp"
#include "study/findings.hpp"
#include "study/port.hpp"
#include "study/predict.hpp"
#include "study/sta_views.hpp"
#include "study/study_set.hpp"
#include "study/tree_sim.hpp"
#include "char/arcs.hpp"
#include "char/catalogue.hpp"
#include "char/kit.hpp"
#include "spice/runner.hpp"
#include "liberty/reader.hpp"
#include "rc/elmore.hpp"
#include "rc/spef.hpp"
#include "spice/deck.hpp"
#include "spice/run.hpp"
#include "util/cli.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"
#include "util/progress.hpp"
#include "wire/written.hpp"

namespace po = boost::program_options;
namespace fs = std::filesystem;

namespace tla::study {

namespace {

// A tree as its driver sees it, read back from the SPEF written for OpenSTA.
struct View {
  rc::Tree tree;
  std::vector<rc::SinkDelay> delays;
  double td_max_ps = 0;
  std::string spef, verilog;
};

// Write views and read back
View write_view(const rc::Tree& tree, const std::string& folder, const std::string& spef_text, const std::string& verilog_text,
                const std::string& driver) {
  View v;
  v.spef = absolute_path(folder + "/" + tree.name + ".spef");
  v.verilog = absolute_path(folder + "/" + tree.name + ".v");
  write_file_atomic(v.spef, spef_text);
  write_file_atomic(v.verilog, verilog_text);
  const auto read = rc::read_spef_file(v.spef);
  if (read.size() != 1) throw InputError(v.spef, 0, "one net expected");
  check_same_rc(tree, read[0], driver);
  v.tree = read[0];
  v.delays = rc::elmore(v.tree);
  for (const auto& d : v.delays) v.td_max_ps = std::max(v.td_max_ps, d.td_ps);
  return v;
}

// Add sinks and pin loads
void add_sinks(StaSession& s, const View& v, std::vector<std::string>& pins) {
  pins = {s.driver};
  for (int k : v.tree.sinks()) {
    s.sinks.push_back(v.tree.nodes[k].name);
    s.pin_loads_ff.push_back(v.tree.nodes[k].c_pin_ff);
    pins.push_back(v.tree.nodes[k].name);
  }
}

struct StaJob {
  std::string key, folder, script;
  StaSession session;
};

// Run OpenSTA on the workers
std::map<std::string, StaReport> run_sta(const std::vector<StaJob>& jobs, int workers,
                                                const std::map<std::string, std::vector<std::string>>& pins, const chr::Thresholds& th) {
  std::map<std::string, StaReport> out;
  std::vector<std::string> failures;
  std::mutex lock;
  std::atomic<size_t> next{0};
  const auto start = std::chrono::steady_clock::now();
  Progress progress("audit OpenSTA", jobs.size(), "sessions");
  const auto work = [&]() {
    while (true) {
      const size_t i = next++;
      if (i >= jobs.size()) return;
      const StaJob& job = jobs[i];
      const std::string log_name = job.key.substr(job.key.rfind('/') + 1) + ".log";
      try {
        const std::string text = run_sta_session(job.session, job.script, job.folder, log_name);
        const auto report = read_sta_log(text, job.folder + "/" + log_name, pins.at(job.key));
        check_sta_conditions(read_sta_conditions(text, job.folder + "/" + log_name), th, job.key);
        std::lock_guard<std::mutex> g(lock);
        out[job.key] = report;
      } catch (const std::exception& e) {
        std::lock_guard<std::mutex> g(lock);
        failures.push_back(e.what());
      }
      progress.step();
    }
  };
  std::vector<std::thread> pool;
  for (int w = 0; w < workers; ++w) pool.emplace_back(work);
  for (auto& t : pool) t.join();
  std::cout << "audit OpenSTA: " << jobs.size() << " sessions on " << workers << " workers in "
            << std::chrono::duration_cast<std::chrono::milliseconds>(std::chrono::steady_clock::now() - start).count() / 1000.0
            << " s\n";
  if (!failures.empty()) {
    std::string all = std::to_string(failures.size()) + " of " + std::to_string(jobs.size()) + " OpenSTA sessions failed:";
    for (const auto& f : failures) all += "\n" + f;
    throw RunError(all);
  }
  return out;
}

const std::string kMainOut = "build/audit", kSubsetOut = "build/audit-subset";

// Name the port's arc
std::string port_arc(const rc::Tree& tree) { return tree.nodes.at(0).name + "-sink"; }

}  // namespace

int cmd_audit(int argc, char** argv) {
  po::options_description o("tla audit");
  o.add_options()("help", "this text")("catalogue", po::value<std::string>()->default_value("cells/asap7_seq.json"), "the cell catalogue")(
      "flavour", po::value<std::string>()->default_value("R"), "flavour name: R, L or SL")(
      "corner", po::value<std::string>()->default_value("tt"), "corner name: tt, ss or ff")(
      "libs", po::value<std::string>()->default_value("liberty"), "folder of the written libraries, LIBS/CORNER/CELL.lib")(
      "cells", po::value<std::string>()->default_value("build/cells"), "intake's folder (prepared netlists, header.json)")(
      "cases", po::value<std::string>()->default_value("tests/cases/rc"), "folder of the trees' SPEF")(
      "wire", po::value<std::string>()->default_value("build/wire"), "tla wire's folder: each tree's TREE.sp and wire.csv (P4)")(
      "cell", po::value<std::vector<std::string>>(), "drivers to run, repeatable: a characterised cell, or port (default: every characterised cell and the port)")(
      "no-port", po::bool_switch(), "leave out the rows of the port")(
      "tree", po::value<std::vector<std::string>>(), "trees to drive (default: every tree of --cases)")(
      "slew", po::value<std::vector<double>>(), "input slews in ps (default: 10 and 80)")(
      "out", po::value<std::string>()->default_value(kMainOut),
      "folder; the set's files go to OUT/CORNER for R and OUT/FLAVOUR-CORNER for the others (default for a run of chosen cells, trees "
      "or slews: build/audit-subset)")(
      "deck", po::value<std::string>()->default_value("decks/audit_tree.sp"), "deck template of P3")(
      "port-deck", po::value<std::string>()->default_value("decks/audit_port.sp"), "deck template of the port's ngspice runs")(
      "sta-script", po::value<std::string>()->default_value("sta/audit_tree.tcl"), "OpenSTA script of P2")(
      "port-script", po::value<std::string>()->default_value("sta/audit_port.tcl"), "OpenSTA script of the port")(
      "workers", po::value<int>()->default_value(0), "parallel ngspice runs and OpenSTA sessions (0: the cores this process may use)")(
      "max-points", po::value<long>()->default_value(40000), "time points an ngspice run may take");
  const auto vm = parse_options(argc, argv, o,
                        "Drives every tree from every characterised cell, arc and output edge at each slew, and from its own input "
                        "port by an ideal ramp, and writes each predictor's arrival at every sink against ngspice's into findings.csv.");
  const auto set = chr::kit_set(vm["flavour"].as<std::string>(), vm["corner"].as<std::string>());
  const std::string& corner = set.corner;
  const std::string& models = set.models;
  const auto cat = chr::read_catalogue(vm["catalogue"].as<std::string>(), set.flavour);

  // Take the drivers named
  std::set<std::string> named;
  bool with_port = !vm["no-port"].as<bool>();
  if (vm.count("cell")) {
    const auto& names = vm["cell"].as<std::vector<std::string>>();
    const bool port_named = std::find(names.begin(), names.end(), kPortCell) != names.end();
    if (port_named && !with_port) throw InputError("--cell", 0, "port is named and --no-port leaves it out");
    with_port = port_named;
    for (const auto& name : names) {
      if (name == kPortCell) continue;
      const auto it = std::find_if(cat.cells.begin(), cat.cells.end(), [&](const chr::Cell& c) { return c.name == name; });
      if (it == cat.cells.end()) throw InputError(cat.path, 0, "no cell " + name + " in the catalogue");
      if (!it->characterised) throw InputError(cat.path, 0, name + " is not characterised, so the study has no library of it");
      named.insert(name);
    }
  }

  // Keep subsets out of build/audit
  const bool subset = vm.count("cell") || vm.count("tree") || vm.count("slew") || vm["no-port"].as<bool>();
  const std::string out_root = subset && vm["out"].defaulted() ? kSubsetOut : vm["out"].as<std::string>();
  if (subset && vm["out"].defaulted())
    std::cout << "audit: a run of chosen cells, trees or slews writes to " << out_root << ", not to the main job's " << kMainOut << "\n";

  // Read header, decks, scripts
  const std::string cells_dir = vm["cells"].as<std::string>() + "/" + corner;
  const std::string out = out_root + "/" + set_folder(set);
  const std::string header_json = cells_dir + "/" + set.header_file();
  std::map<std::string, double> area;
  const auto header = chr::read_header_json(header_json, area);
  const auto th = chr::thresholds_of(header);
  const std::string deck_template = spice::read_template(vm["deck"].as<std::string>());
  const std::string script = absolute_path(vm["sta-script"].as<std::string>());
  if (!fs::exists(script)) throw InputError(script, 0, "no OpenSTA script");
  const std::string port_script = absolute_path(vm["port-script"].as<std::string>());
  if (with_port && !fs::exists(port_script)) throw InputError(port_script, 0, "no OpenSTA script of the port");
  const std::string port_template = with_port ? spice::read_template(vm["port-deck"].as<std::string>()) : std::string();

  // Take the slews and workers
  const std::vector<double> slews = vm.count("slew") ? vm["slew"].as<std::vector<double>>() : std::vector<double>{10, 80};
  require_positive(slews, "slew");
  const int workers = resolve_workers(vm["workers"].as<int>());
  std::cout << "audit: set " << set_name(set) << ", " << workers << " workers\n";
  const auto start = std::chrono::steady_clock::now();
  const double cpu_start = spice::children_cpu_seconds();

  // Read the trees
  std::vector<rc::Tree> trees;
  const std::string cases = vm["cases"].as<std::string>();
  if (vm.count("tree")) {
    for (const auto& name : vm["tree"].as<std::vector<std::string>>()) {
      const auto read = rc::read_spef_file(cases + "/" + name + ".spef");
      if (read.size() != 1 || read[0].name != name) throw InputError(cases + "/" + name + ".spef", 0, "one net named " + name + " expected");
      trees.push_back(read[0]);
    }
  } else {
    if (!fs::is_directory(cases)) throw InputError(cases, 0, "no such folder of trees");
    std::vector<std::string> paths;
    for (const auto& e : fs::directory_iterator(cases))
      if (e.path().extension() == ".spef") paths.push_back(e.path().string());
    std::sort(paths.begin(), paths.end());
    for (const auto& p : paths)
      for (auto& t : rc::read_spef_file(p)) trees.push_back(t);
  }
  if (trees.empty()) throw InputError(cases, 0, "no tree to drive");

  // Take each tree's wire model
  const std::string wire_dir = absolute_path(vm["wire"].as<std::string>());
  const auto written = wire::read_wire_csv(wire_dir + "/wire.csv");
  std::map<std::string, std::string> wire_files;
  for (const auto& tree : trees) {
    const auto state = wire::model_state(wire_dir, tree.name);
    const std::string path = wire::model_path(wire_dir, tree.name);
    if (state == wire::ModelState::absent) throw InputError(path, 0, "no wire model of " + tree.name + " (run tla wire)");
    if (state == wire::ModelState::left_out) {
      std::cout << "audit: " << tree.name << "'s wire model is left out (" << path << wire::kLeftOutSuffix << "), so it has no P4\n";
      continue;
    }
    if (!wire::has_transfer(path, tree.name)) {
      std::cout << "audit: " << tree.name << "'s wire model has no transfer part (a refused sink), so it has no P4\n";
      continue;
    }
    const auto it = written.find(tree.name);
    if (it == written.end() || it->second.size() != tree.sinks().size())
      throw InputError(wire_dir + "/wire.csv", 0, tree.name + ": not one row a sink");
    for (size_t i = 0; i < it->second.size(); ++i)
      if (it->second[i].sink != tree.nodes[tree.sinks()[i]].name) throw InputError(wire_dir + "/wire.csv", 0, tree.name + ": sink order differs from the tree's");
    wire_files[tree.name] = path;
  }

  // Take the characterised cells
  struct CellArc {
    const chr::Cell* cell;
    const chr::Arc* arc;
    liberty::Timing timing;
    double max_capacitance_ff = 0;
    std::string liberty, netlist;
  };
  std::vector<CellArc> cell_arcs;
  for (const auto& cell : cat.cells) {
    if (!cell.characterised || (vm.count("cell") && !named.count(cell.name))) continue;
    const std::string lib_path = absolute_path(vm["libs"].as<std::string>() + "/" + corner + "/" + cell.name + ".lib");
    const auto lib = liberty::read_library_file(lib_path);
    check_library_set(lib, th);
    const std::string netlist = absolute_path(cells_dir + "/" + cell.name + ".sp");
    if (!fs::exists(netlist)) throw InputError(netlist, 0, "no prepared netlist (run tla intake)");
    for (const auto& arc : cell.arcs) {
      // Refuse a second output pin, because a cell's folder holds one TREE.spef.
      if (arc.pin != cell.arcs.front().pin) throw InputError(cat.path, 0, cell.name + ": arcs to two output pins; the study writes one view per cell");
      const double max_cap = header.max_capacitance_of(cell.name, arc.pin, header_json);
      cell_arcs.push_back({&cell, &arc, liberty::find_timing(lib, cell.name, arc.pin, arc.related_pin), max_cap, lib_path, netlist});
    }
  }
  if (cell_arcs.empty() && !with_port) throw InputError(cat.path, 0, "no characterised cell");

  // Remove the earlier findings, so that a stopped run leaves none that a report would take.
  const std::string findings_path = out + "/findings.csv";
  const std::string run_path = out + "/" + kStudyRunFile;
  const bool replaced = fs::exists(findings_path);
  fs::remove(findings_path);
  fs::remove(run_path);

  // Write the cells' views
  std::map<std::pair<std::string, std::string>, View> views;
  for (const auto& ca : cell_arcs) {
    for (const auto& tree : trees) {
      const auto key = std::make_pair(ca.cell->name + "/" + ca.arc->pin, tree.name);
      if (views.count(key)) continue;
      views[key] = write_view(tree, out + "/" + ca.cell->name + "/" + tree.name, cell_spef(tree, ca.arc->pin),
                              cell_verilog(tree, *ca.cell, ca.arc->pin), spef_driver(ca.arc->pin));
    }
  }
  // Write the port's views
  std::map<std::string, View> port_views;
  if (with_port) {
    write_file_atomic(out + "/port/ports.lib", port_library(header));
    for (const auto& tree : trees)
      port_views[tree.name] = write_view(tree, out + "/port/" + tree.name, port_spef(tree), port_verilog(tree), tree.nodes[0].name);
  }
  std::cout << "audit: " << cell_arcs.size() << " cell arcs" << (with_port ? " and the port" : "") << ", " << trees.size() << " trees, "
            << slews.size() << " slews\n";

  // Run P2 in OpenSTA
  std::vector<StaJob> jobs;
  std::map<std::string, std::vector<std::string>> pins;
  std::map<std::string, const View*> job_view;
  for (const auto& ca : cell_arcs)
    for (const auto& tree : trees) {
      const View& v = views.at({ca.cell->name + "/" + ca.arc->pin, tree.name});
      for (double slew : slews)
        for (const auto& calculator : kCalculators) {
          StaJob job;
          job.script = script;
          job.folder = out + "/" + ca.cell->name + "/" + tree.name + "/sta";
          job.key = ca.cell->name + "/" + tree.name + "/" + ca.arc->key() + "_" + calculator + "_" + chr::slew_name(slew);
          auto& s = job.session;
          s.liberty = ca.liberty;
          s.verilog = v.verilog;
          s.spef = v.spef;
          s.top = tree.name;
          s.calculator = calculator;
          s.clock = clock_pin(*ca.cell, *ca.arc);
          s.related = ca.arc->related_pin;
          s.driver = sta_driver(ca.arc->pin);
          s.slew_ps = slew;
          s.data = launch(*ca.cell, *ca.arc, true);
          add_sinks(s, v, pins[job.key]);
          job_view[job.key] = &v;
          jobs.push_back(job);
        }
    }
  for (const auto& [name, v] : port_views)
    for (double slew : slews)
      for (const auto& calculator : kCalculators) {
        StaJob job;
        job.script = port_script;
        job.folder = out + "/port/" + name + "/sta";
        job.key = "port/" + name + "/" + port_arc(v.tree) + "_" + calculator + "_" + chr::slew_name(slew);
        auto& s = job.session;
        s.liberty = absolute_path(out + "/port/ports.lib");
        s.verilog = v.verilog;
        s.spef = v.spef;
        s.top = name;
        s.calculator = calculator;
        s.clock = s.related = s.driver = v.tree.nodes[0].name;
        s.slew_ps = slew;
        add_sinks(s, v, pins[job.key]);
        job_view[job.key] = &v;
        jobs.push_back(job);
      }
  const double sta_cpu_start = spice::children_cpu_seconds();
  const auto sta = run_sta(jobs, workers, pins, th);
  const double sta_cpu = spice::children_cpu_seconds() - sta_cpu_start;
  for (const auto& job : jobs)
    check_sta_load(sta.at(job.key), job_view.at(job.key)->tree, job.key);

  // Run P3 in ngspice
  std::vector<spice::RunSpec> specs;
  std::map<std::string, chr::ArcPlan> plans;
  std::map<std::string, const View*> plan_tree;
  std::map<std::string, DeckLoad> loads;
  for (const auto& ca : cell_arcs)
    for (const auto& tree : trees) {
      const View& v = views.at({ca.cell->name + "/" + ca.arc->pin, tree.name});
      for (const auto& side : ca.arc->side_states)
        for (double slew : slews) {
          const auto run = plan_tree_run(*ca.cell, *ca.arc, side, th, ca.timing, ca.max_capacitance_ff, slew, v.tree, v.td_max_ps);
          const auto& plan = run.plan;
          const auto& pacing = run.pacing;
          spice::RunSpec spec;
          spec.id = ca.cell->name + "/" + tree.name + "/p3/" + ca.arc->key() + "_" + side.name + "_" + chr::slew_name(slew);
          // Carry the transfer part at no extra run
          DeckLoad deck_load;
          if (wire_files.count(tree.name)) deck_load.wire_file = wire_files.at(tree.name);
          spec.deck = tree_deck(deck_template, plan, *ca.cell, th, models, ca.netlist, pacing, v.tree, deck_load);
          spec.spiceinit = chr::spiceinit();
          spec.inputs = {ca.netlist, models};
          if (deck_load.transfer()) spec.inputs.push_back(deck_load.wire_file);
          spec.figures = tree_figures(v.tree, deck_load);
          spec.tstop_ps = plan.tstop_ps;
          // Refuse unsettled sinks before keeping
          const rc::Tree* checked_tree = &v.tree;
          spec.check = [plan, th, checked_tree, deck_load](const std::map<std::string, double>& figures) {
            tree_result(figures, plan, th, *checked_tree, deck_load);
          };
          loads[spec.id] = deck_load;
          plans[spec.id] = plan;
          plan_tree[spec.id] = &v;
          specs.push_back(spec);
        }
    }

  // Add the port's runs
  std::map<std::string, const View*> port_spec_tree;
  for (const auto& [name, v] : port_views)
    for (double slew : slews)
      for (const bool rise : {true, false}) {
        const auto run = port_run(port_template, v.tree, th, slew, rise, v.td_max_ps);
        spice::RunSpec spec;
        spec.id = "port/" + name + "/p3/" + (rise ? "rise" : "fall") + "_" + chr::slew_name(slew);
        spec.deck = run.deck;
        spec.spiceinit = "set num_threads=1\n";
        spec.figures = run.figures;
        spec.tstop_ps = run.tstop_ps;
        const rc::Tree* checked_tree = &v.tree;
        const std::string where = spec.id;
        spec.check = [checked_tree, where](const std::map<std::string, double>& figures) {
          port_arrivals(figures, *checked_tree, where);
        };
        port_spec_tree[spec.id] = &v;
        specs.push_back(spec);
      }

  // Hold every cell deck to the set
  for (const auto& spec : specs)
    if (!port_spec_tree.count(spec.id)) check_set_deck(spec.deck, models, spec.inputs.front(), th, spec.id);

  // Run all, read every sink
  spice::RunLimits limits;
  limits.workers = workers;
  limits.max_points = vm["max-points"].as<long>();
  spice::RunCount count;
  const auto results = spice::run_all(out, specs, limits, "audit ngspice", &count);
  std::map<std::string, TreeResult> simulated;
  std::vector<std::string> failures;
  std::map<std::string, std::vector<double>> port_simulated;
  for (const auto& spec : specs) {
    try {
      if (port_spec_tree.count(spec.id))
        port_simulated[spec.id] = port_arrivals(results.at(spec.id), port_spec_tree.at(spec.id)->tree, spec.id);
      else
        simulated[spec.id] = tree_result(results.at(spec.id), plans.at(spec.id), th, plan_tree.at(spec.id)->tree, loads.at(spec.id));
    } catch (const std::exception& e) {
      failures.push_back(e.what());
    }
  }
  if (!failures.empty()) {
    std::string all = std::to_string(failures.size()) + " ngspice runs left a sink unmeasured:";
    for (const auto& f : failures) all += "\n" + f;
    throw RunError(all);
  }

  // Write the cells' findings
  std::vector<Finding> findings;
  for (const auto& ca : cell_arcs)
    for (const auto& tree : trees) {
      const View& v = views.at({ca.cell->name + "/" + ca.arc->pin, tree.name});
      const auto sinks = v.tree.sinks();
      for (double slew : slews)
        for (int k = 0; k < 2; ++k) {
          // Take the slowest side state
          std::vector<std::pair<const TreeEvent*, std::string>> slowest(sinks.size(), {nullptr, ""});
          std::string edge;
          bool related_rise = true;
          for (const auto& side : ca.arc->side_states) {
            const std::string id = ca.cell->name + "/" + tree.name + "/p3/" + ca.arc->key() + "_" + side.name + "_" + chr::slew_name(slew);
            const TreeEvent& e = simulated.at(id).events[k];
            edge = e.edge;
            related_rise = plans.at(id).events[k].related_rise;
            for (size_t i = 0; i < sinks.size(); ++i)
              if (!slowest[i].first || e.sink_ps[i] > slowest[i].first->sink_ps[i]) slowest[i] = {&e, side.name};
          }
          const Launch launched = launch(*ca.cell, *ca.arc, related_rise);
          for (size_t i = 0; i < sinks.size(); ++i) {
            Finding base;
            base.cell = ca.cell->name;
            base.arc = ca.arc->key();
            base.edge = edge;
            base.tree = tree.name;
            base.family = rc::tree_family(tree.name);
            base.sink = v.tree.nodes[sinks[i]].name;
            base.slew_ps = slew;
            base.simulated_ps = slowest[i].first->sink_ps[i];
            base.simulated_driver_ps = slowest[i].first->driver_ps;
            base.side_state = slowest[i].second;
            base.c_total_ff = v.tree.c_total_ff();
            base.max_capacitance_ff = ca.max_capacitance_ff;

            // Predict P1
            const auto p1 = predict_p1(ca.timing, edge, slew, v.tree.c_total_ff(), v.delays.at(i).t50_est_ps);
            if (v.delays.at(i).sink != base.sink) throw RunError("sink order differs between the tree and its delays");
            Finding f = base;
            f.predictor = "P1";
            f.driver_ps = p1.driver_ps;
            f.arrival_ps = p1.arrival_ps();
            findings.push_back(f);

            // Read OpenSTA's calculators
            for (size_t c = 0; c < kCalculators.size(); ++c) {
              const std::string key =
                  ca.cell->name + "/" + tree.name + "/" + ca.arc->key() + "_" + kCalculators[c] + "_" + chr::slew_name(slew);
              const auto& report = sta.at(key);
              f = base;
              f.predictor = kPredictors.at(c + 1).name;
              f.driver_ps = report.arrivals.at(sta_driver(ca.arc->pin)).at(edge, launched.clock_edge, key) - launched.delay_ps;
              f.arrival_ps = report.arrivals.at(base.sink).at(edge, launched.clock_edge, key) - launched.delay_ps;
              findings.push_back(f);
            }
            if (!wire_files.count(tree.name)) continue;

            // Predict P4 from the model's step
            const auto& model = written.at(tree.name).at(i);
            f = base;
            f.predictor = "P4";
            f.driver_ps = p1.driver_ps;
            f.arrival_ps = p1.driver_ps + model.t50_ps;
            findings.push_back(f);

            // Read the played-back transfer part
            f = base;
            f.predictor = "P4_played";
            f.driver_ps = slowest[i].first->driver_ps;
            f.arrival_ps = slowest[i].first->played_ps.at(i);
            findings.push_back(f);
          }
        }
    }

  // Write the port's findings
  for (const auto& [name, v] : port_views) {
    const auto sinks = v.tree.sinks();
    for (double slew : slews)
      for (const bool rise : {true, false}) {
        const std::string edge = rise ? "rise" : "fall";
        const auto& arrivals = port_simulated.at("port/" + name + "/p3/" + edge + "_" + chr::slew_name(slew));
        for (size_t i = 0; i < sinks.size(); ++i) {
          Finding base;
          base.cell = kPortCell;
          base.arc = port_arc(v.tree);
          base.edge = edge;
          base.tree = name;
          base.family = rc::tree_family(name);
          base.sink = v.tree.nodes[sinks[i]].name;
          base.slew_ps = slew;
          base.simulated_ps = arrivals.at(i);
          base.side_state = "ramp";
          base.c_total_ff = v.tree.c_total_ff();
          if (v.delays.at(i).sink != base.sink) throw RunError("sink order differs between the tree and its delays");

          Finding f = base;
          f.predictor = "P1";
          f.arrival_ps = v.delays.at(i).t50_est_ps;
          findings.push_back(f);
          for (size_t c = 0; c < kCalculators.size(); ++c) {
            const std::string key = "port/" + name + "/" + port_arc(v.tree) + "_" + kCalculators[c] + "_" + chr::slew_name(slew);
            const auto& report = sta.at(key);
            f = base;
            f.predictor = kPredictors.at(c + 1).name;
            f.driver_ps = report.arrivals.at(v.tree.nodes[0].name).at(edge, '^', key);
            f.arrival_ps = report.arrivals.at(base.sink).at(edge, '^', key);
            findings.push_back(f);
          }
        }
      }
  }
  write_findings(findings_path, findings);

  // Print the shares
  std::map<std::string, std::pair<int, int>> held;
  for (const auto& f : findings) {
    auto& h = held[f.predictor];
    h.second++;
    if (f.holds()) h.first++;
  }
  const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  std::cout << "audit: " << specs.size() << " ngspice runs (" << count.reused << " reused), " << jobs.size() << " OpenSTA sessions, "
            << findings.size() << " findings in " << findings_path << (replaced ? " (replacing the findings.csv that was there)" : "")
            << "\n";
  for (const auto& p : kPredictors)
    std::cout << "audit_within_" << format_number(kHoldPct) << "pct_" << p.name << " = " << held[p.name].first << " of "
              << held[p.name].second << "\n";
  // Count acausal arrivals apart
  const auto acausal = acausal_counts(findings);
  for (const auto& p : kPredictors) std::cout << "audit_acausal_" << p.name << " = " << acausal.at(p.name) << "\n";
  // Count OpenSTA's CPU apart, because both tools run as waited-for children.
  const double children_cpu = spice::children_cpu_seconds() - cpu_start;
  std::cout << "audit_wall_s = " << format_number(std::round(seconds * 10) / 10) << "\naudit_ngspice_cpu_s = "
            << format_number(std::round((children_cpu - sta_cpu) * 10) / 10) << "\naudit_sta_cpu_s = "
            << format_number(std::round(sta_cpu * 10) / 10) << "\n";

  // Write the set's cost beside its findings
  StudyRun run;
  run.flavour = set.flavour;
  run.corner = set.corner;
  run.wall_s = std::round(seconds * 10) / 10;
  run.ngspice_cpu_s = std::round((children_cpu - sta_cpu) * 10) / 10;
  run.sta_cpu_s = std::round(sta_cpu * 10) / 10;
  run.workers = workers;
  run.ngspice_runs = static_cast<long>(specs.size());
  run.runs_reused = static_cast<long>(count.reused);
  run.sta_sessions = static_cast<long>(jobs.size());
  run.findings = static_cast<long>(findings.size());
  write_study_run(run_path, run);
  std::cout << "audit: the set's time and CPU in " << run_path << "\n";
  return 0;
}

int cmd_audit_report(int argc, char** argv) {
  po::options_description o("tla audit-report");
  o.add_options()("help", "this text")("findings", po::value<std::string>()->default_value(kMainOut + "/tt/findings.csv"), "the study's findings")(
      "flavour", po::value<std::string>(), "the flavour of the findings (default: their folder's, or R with --corner)")(
      "corner", po::value<std::string>(),
      "the corner of the findings (default: their folder's, as tla audit writes OUT/CORNER or OUT/FLAVOUR-CORNER/findings.csv)")(
      "out", po::value<std::string>()->default_value("build/report/audit.md"), "the report; its plots go beside it as STEM_PREDICTOR.svg")(
      "made-by", po::value<std::string>(), "a line naming the command, commit and tool versions (default: made from this command)");
  const auto vm = parse_options(argc, argv, o, "Writes the study's report and its plots from findings.csv.");
  const std::string findings_path = vm["findings"].as<std::string>();

  // Take the set from the options or the folder
  chr::KitSet set;
  const std::string given_flavour = vm.count("flavour") ? vm["flavour"].as<std::string>() : "";
  if (!given_flavour.empty()) chr::flavour_suffix(given_flavour);
  if (vm.count("corner")) {
    set = chr::kit_set(given_flavour.empty() ? "R" : given_flavour, vm["corner"].as<std::string>());
  } else {
    const std::string folder = fs::absolute(findings_path).parent_path().filename().string();
    try {
      set = set_of_folder(folder, findings_path);
    } catch (const InputError&) {
      throw InputError(findings_path, 0, "its folder " + folder + " names no set of the kit, so give the set of its findings with --corner and --flavour");
    }
    if (!given_flavour.empty()) set = chr::kit_set(given_flavour, set.corner);
  }
  const auto findings = read_findings(findings_path);
  check_findings_flavour(findings, set, findings_path);
  const std::string made_by = vm.count("made-by") ? vm["made-by"].as<std::string>() : made_by_line(argc, argv);

  const fs::path out = vm["out"].as<std::string>();
  const auto report = audit_report(findings, "flavour " + set.flavour + ", corner " + set.corner, made_by, out.stem().string());
  for (const auto& [name, svg] : report.figures) write_file_atomic((out.parent_path() / name).string(), svg);
  write_file_atomic(out.string(), report.markdown);
  std::cout << "wrote " << out.string() << " and " << report.figures.size() << " plots beside it\n";
  return 0;
}

}  // namespace tla::study
