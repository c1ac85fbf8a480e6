// tla playback
#include <boost/program_options.hpp>
#include <algorithm>
#include <chrono>
#include <filesystem>
#include <iostream>
#include <sstream>

#include "char/arcs.hpp"
#include "char/catalogue.hpp"
#include "char/kit.hpp"
#include "commands.hpp"
#include "liberty/reader.hpp"
#include "playback/figures.hpp"
#include "rc/elmore.hpp"
#include "rc/spef.hpp"
#include "rc/spice_rc.hpp"
#include "spice/deck.hpp"
#include "spice/runner.hpp"
#include "util/cli.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"
#include "util/progress.hpp"
#include "wire/written.hpp"

namespace po = boost::program_options;
namespace fs = std::filesystem;

namespace tla::playback {

namespace {

const std::vector<std::string> kSinkColumns = {
    "tree",          "sink",           "edge",          "driver_ps",        "driver_slew_ps",   "arrival_ps",
    "slew_ps",       "full_port_ps",   "full_port_slew_ps", "pi_driver_ps", "pi_driver_slew_ps", "pi_port_ps",
    "pi_port_slew_ps", "transfer_delay_ratio", "transfer_slew_ratio", "model_arrival_ratio", "model_slew_ratio"};

// Say where a worst stands
std::string worst_text(const Worst& w) {
  return "ratio " + format_number(w.ratio) + " at " + w.where + " (model " + format_number(w.model_ps) + " ps, tree " +
         format_number(w.tree_ps) + " ps)";
}

// Name a figure without its suffix
std::string figure_word(int k) {
  const std::string name = kFigureNames[k];
  return name.substr(0, name.size() - std::string("_ratio_max").size());
}

// Move the model to its state
void place_model(const std::string& wire_dir, const std::string& tree, bool left_out) {
  const std::string written = wire::model_path(wire_dir, tree), aside = written + wire::kLeftOutSuffix;
  const std::string& from = left_out ? written : aside;
  const std::string& to = left_out ? aside : written;
  if (fs::exists(from)) fs::rename(from, to);
}

}  // namespace

int cmd_playback(int argc, char** argv) {
  po::options_description o("tla playback");
  o.add_options()("help", "this text")("catalogue", po::value<std::string>()->default_value("cells/asap7_seq.json"), "the cell catalogue")(
      "corner", po::value<std::string>()->default_value("tt"), "corner name: tt, ss or ff")(
      "cell", po::value<std::string>()->default_value("DFFHQNx2_ASAP7_75t_R"), "the driving cell")(
      "arc", po::value<std::string>()->default_value("CLK-QN"), "its arc, RELATED-PIN")(
      "slew", po::value<double>()->default_value(80), "input slew in ps")(
      "libs", po::value<std::string>()->default_value("liberty"), "folder of the written libraries, LIBS/CORNER/CELL.lib (the settling allowance)")(
      "cells", po::value<std::string>()->default_value("build/cells"), "intake's folder (prepared netlists, header.json)")(
      "cases", po::value<std::string>()->default_value("tests/cases/rc"), "folder of the trees' SPEF")(
      "tree", po::value<std::vector<std::string>>(), "trees to play back (default: every tree of --cases)")(
      "wire", po::value<std::string>()->default_value("build/wire"), "tla wire's folder; a model that misses is moved aside to TREE.sp.left_out")(
      "deck", po::value<std::string>()->default_value("decks/audit_tree.sp"), "deck template (the study's)")(
      "out", po::value<std::string>()->default_value("build/playback"), "folder; the corner's files go to OUT/CORNER")(
      "workers", po::value<int>()->default_value(0), "parallel ngspice runs (0: the cores this process may use)")(
      "max-points", po::value<long>()->default_value(40000), "time points an ngspice run may take");
  const auto vm = parse_options(argc, argv, o,
                                "Plays each tree's two-moment wire model back in ngspice, driven by the cell's transistor netlist. Run 1: "
                                "the cell drives the full tree and the transfer part senses its driver pin. Run 2: the cell drives the "
                                "model's pi load and the transfer part senses that pin. Prints each figure as a ratio to max(5% of the "
                                "tree's value, 2 ps) with its worst place. A tree that misses is left out. Exit 0: every tree holds; "
                                "1: a tree is left out; 2: an input is missing or a run failed.");
  const std::string corner = vm["corner"].as<std::string>();
  const double slew = vm["slew"].as<double>();
  require_positive({slew}, "slew");

  // Take the cell and its arc
  const auto cat = chr::read_catalogue(vm["catalogue"].as<std::string>());
  const chr::Cell& cell = cat.cell(vm["cell"].as<std::string>());
  const auto arc = std::find_if(cell.arcs.begin(), cell.arcs.end(), [&](const chr::Arc& a) { return a.key() == vm["arc"].as<std::string>(); });
  if (arc == cell.arcs.end()) throw InputError(cat.path, 0, cell.name + " has no arc " + vm["arc"].as<std::string>());
  if (arc->side_states.size() != 1) throw InputError(cat.path, 0, cell.name + " " + arc->key() + ": the playback takes an arc of one side state");
  const std::string cells_dir = vm["cells"].as<std::string>() + "/" + corner;
  std::map<std::string, double> area;
  const auto header = chr::read_header_json(cells_dir + "/header.json", area);
  const auto th = chr::thresholds_of(header);
  const double max_cap = header.max_capacitance_of(cell.name, arc->pin, cells_dir + "/header.json");
  const std::string netlist = absolute_path(cells_dir + "/" + cell.name + ".sp");
  if (!fs::exists(netlist)) throw InputError(netlist, 0, "no prepared netlist (run tla intake)");
  const std::string lib_path = absolute_path(vm["libs"].as<std::string>() + "/" + corner + "/" + cell.name + ".lib");
  const auto timing = liberty::find_timing(liberty::read_library_file(lib_path), cell.name, arc->pin, arc->related_pin);
  const std::string models = chr::kit_set(corner).models;
  const std::string deck_template = spice::read_template(vm["deck"].as<std::string>());

  // Read the trees
  const std::string cases = vm["cases"].as<std::string>();
  std::vector<rc::Tree> trees;
  if (vm.count("tree")) {
    for (const auto& name : vm["tree"].as<std::vector<std::string>>()) {
      const auto read = rc::read_spef_file(cases + "/" + name + ".spef");
      if (read.size() != 1 || read[0].name != name) throw InputError(cases + "/" + name + ".spef", 0, "one net named " + name + " expected");
      trees.push_back(read[0]);
    }
  } else {
    trees = rc::read_spef_folder(cases);
  }
  if (trees.empty()) throw InputError(cases, 0, "no tree to play back");

  // Copy each tree's model
  const std::string wire_dir = absolute_path(vm["wire"].as<std::string>());
  const std::string out = absolute_path(vm["out"].as<std::string>() + "/" + corner);
  fs::create_directories(out + "/models");
  std::map<std::string, std::string> model_copies;
  std::vector<std::string> without_transfer;
  for (const auto& tree : trees) {
    const auto state = wire::model_state(wire_dir, tree.name);
    const std::string path = wire::model_path(wire_dir, tree.name) + (state == wire::ModelState::left_out ? wire::kLeftOutSuffix : "");
    if (state == wire::ModelState::absent) throw InputError(path, 0, "no wire model of " + tree.name + " (run tla wire)");
    const std::string text = read_text_file(path);
    const auto ports = wire::transfer_ports(text, tree.name, path);
    if (ports.empty()) {
      without_transfer.push_back(tree.name);
      continue;
    }
    std::vector<std::string> expected;
    for (int s : tree.sinks()) expected.push_back(rc::spice_pin_node(tree.nodes[s].name));
    if (ports != expected) throw InputError(path, 0, tree.name + "_transfer's ports are not the tree's sinks in its order");
    const std::string copy = out + "/models/" + tree.name + ".sp";
    write_file_atomic(copy, text);
    model_copies[tree.name] = copy;
  }

  // Plan both runs of every tree
  std::vector<spice::RunSpec> specs;
  std::map<std::string, study::TreeRun> runs;
  std::map<std::string, study::DeckLoad> loads;
  std::map<std::string, const rc::Tree*> run_tree;
  for (const auto& tree : trees) {
    if (!model_copies.count(tree.name)) continue;
    double td_max = 0;
    for (const auto& d : rc::elmore(tree)) td_max = std::max(td_max, d.td_ps);
    const auto run = study::plan_tree_run(cell, *arc, arc->side_states[0], th, timing, max_cap, slew, tree, td_max);
    for (const bool pi : {false, true}) {
      study::DeckLoad load;
      load.pi = pi;
      load.wire_file = model_copies.at(tree.name);
      load.slews = true;
      spice::RunSpec spec;
      spec.id = tree.name + "/" + (pi ? "pi" : "full");
      spec.deck = study::tree_deck(deck_template, run.plan, cell, th, models, netlist, run.pacing, tree, load);
      spec.spiceinit = chr::spiceinit();
      spec.inputs = {netlist, models, load.wire_file};
      spec.figures = study::tree_figures(tree, load);
      spec.tstop_ps = run.plan.tstop_ps;
      const rc::Tree* checked = &tree;
      const chr::ArcPlan plan = run.plan;
      spec.check = [plan, th, checked, load](const std::map<std::string, double>& figures) { study::tree_result(figures, plan, th, *checked, load); };
      runs[spec.id] = run;
      loads[spec.id] = load;
      run_tree[spec.id] = &tree;
      specs.push_back(spec);
    }
  }
  std::cout << "playback: " << cell.name << " " << arc->key() << " at " << format_number(slew) << " ps, " << corner << ", "
            << model_copies.size() << " trees, " << specs.size() << " runs\n";

  // Run both, read the folders
  spice::RunLimits limits;
  limits.workers = resolve_workers(vm["workers"].as<int>());
  limits.max_points = vm["max-points"].as<long>();
  spice::RunCount count;
  const auto start = std::chrono::steady_clock::now();
  spice::run_all(out, specs, limits, "playback ngspice", &count);
  std::map<std::string, study::TreeResult> results;
  for (const auto& spec : specs)
    results[spec.id] = study::tree_result(read_run_folder(out + "/" + spec.id), runs.at(spec.id).plan, th, *run_tree.at(spec.id), loads.at(spec.id));

  // Judge every tree
  std::vector<TreeFigures> judged;
  std::vector<std::vector<std::string>> sink_rows, tree_rows;
  for (const auto& tree : trees) {
    if (!model_copies.count(tree.name)) continue;
    const auto& full = results.at(tree.name + "/full");
    const auto& pi = results.at(tree.name + "/pi");
    judged.push_back(judge_tree(tree, full, pi));
    const auto sinks = tree.sinks();
    for (int k = 0; k < 2; ++k) {
      const auto &e1 = full.events[k], &e2 = pi.events[k];
      for (size_t i = 0; i < sinks.size(); ++i)
        sink_rows.push_back({tree.name, tree.nodes[sinks[i]].name, e1.edge, format_number(e1.driver_ps), format_number(e1.driver_slew_ps),
                             format_number(e1.sink_ps[i]), format_number(e1.sink_slew_ps[i]), format_number(e1.played_ps[i]),
                             format_number(e1.played_slew_ps[i]), format_number(e2.driver_ps), format_number(e2.driver_slew_ps),
                             format_number(e2.played_ps[i]), format_number(e2.played_slew_ps[i]),
                             format_number(ratio(e1.played_ps[i] - e1.driver_ps, e1.sink_ps[i] - e1.driver_ps)),
                             format_number(ratio(e1.played_slew_ps[i], e1.sink_slew_ps[i])), format_number(ratio(e2.played_ps[i], e1.sink_ps[i])),
                             format_number(ratio(e2.played_slew_ps[i], e1.sink_slew_ps[i]))});
    }
    const auto& f = judged.back();
    std::vector<std::string> row{f.tree, std::to_string(f.sink_edges), f.misses() ? "left_out" : "kept"};
    for (int k = 0; k < kFigures; ++k) row.insert(row.end(), {format_number(f.worst[k].ratio), f.worst[k].where});
    tree_rows.push_back(row);
  }
  for (const auto& name : without_transfer) {
    std::vector<std::string> row{name, "0", "no_transfer"};
    for (int k = 0; k < kFigures; ++k) row.insert(row.end(), {"", ""});
    tree_rows.push_back(row);
  }
  std::vector<std::string> tree_columns{"tree", "sink_edges", "verdict"};
  for (int k = 0; k < kFigures; ++k) tree_columns.insert(tree_columns.end(), {kFigureNames[k], figure_word(k) + "_where"});
  write_result_csv(out + "/sinks.csv", kSinkColumns, sink_rows);
  write_result_csv(out + "/trees.csv", tree_columns, tree_rows);

  // Leave out the trees that miss
  const Totals t = totals(judged);
  for (const auto& f : judged) {
    place_model(wire_dir, f.tree, f.misses());
    if (f.misses())
      std::cout << "left out " << f.tree << ": " << figure_word(f.worst_figure()) << " " << worst_text(f.worst[f.worst_figure()]) << " ("
                << wire::model_path(wire_dir, f.tree) << wire::kLeftOutSuffix << ")\n";
  }
  for (const auto& name : without_transfer) std::cout << "not judged " << name << ": its model has no transfer part (a refused sink)\n";

  // Print the figures
  const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  std::cout << "playback: " << judged.size() - t.left_out.size() << " of " << trees.size() << " trees kept, " << count.run << " runs ("
            << count.reused << " reused) in " << format_fixed(wall, 1) << " s; written to " << out << "\n";
  for (int k = 0; k < kFigures; ++k)
    if (t.worst[k].found()) std::cout << "worst " << figure_word(k) << ": " << worst_text(t.worst[k]) << "\n";
  for (int k = 0; k < kFigures; ++k)
    if (t.worst[k].found()) std::cout << kFigureNames[k] << " = " << format_number(t.worst[k].ratio) << "\n";
  std::cout << "sinks_judged = " << t.sinks_judged << "\n";
  std::cout << "trees_left_out = " << t.left_out.size() + without_transfer.size() << "\n";
  return t.left_out.empty() && without_transfer.empty() ? 0 : 1;
}

}  // namespace tla::playback
