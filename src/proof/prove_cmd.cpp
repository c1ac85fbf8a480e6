// tla prove, tla check proof
#include <boost/program_options.hpp>
#include <algorithm>
#include <chrono>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

#include "commands.hpp"
#include "rc/spice_rc.hpp"
#include "spice/deck.hpp"
#include "proof/measure.hpp"
#include "proof/proof.hpp"
#include "spice/run.hpp"
#include "proof/step.hpp"
#include "util/cli.hpp"
#include "util/csv.hpp"
#include "util/digest.hpp"
#include "util/error.hpp"

namespace po = boost::program_options;
namespace fs = std::filesystem;

namespace tla::proof {

namespace {

struct TreeInput {
  std::string sp_path, sp_sha256;
  std::vector<Capacitor> capacitors;
  double td_min_ps = 0, td_max_ps = 0;
};

struct Templates {
  std::string session, step, stage, folder;
};

struct Session {
  std::vector<MeasuredRow> rows;
  int exit_code = 0;
  bool finished = false;
  std::string log_path;
  long points_max = 0;
};

// Run one session
Session run_session(const std::string& folder, const std::string& deck_base, const std::vector<TreeRequest>& requests,
                    const std::map<std::string, TreeInput>& inputs, const Templates& t, double vdd, long cap_points) {
  // Write each tree's step deck
  const std::string step_dir = folder + "/decks";
  std::map<std::string, std::string> deck_sha256;
  std::string names;
  for (const auto& r : requests) {
    const TreeInput& in = inputs.at(r.tree);
    std::vector<std::string> nodes;
    for (const auto& sink : r.sinks) nodes.push_back(rc::spice_pin_node(sink));
    const std::string deck =
        fill_step_deck(t.step, t.stage, {r.tree, in.sp_path, vdd, r.t_r_ps, r.stages, nodes, in.capacitors},
                              t.folder + "/rc_step.sp", t.folder + "/rc_stage.sp");
    write_file_atomic(step_dir + "/" + r.tree + ".step.sp", deck);
    deck_sha256[r.tree] = sha256_hex(deck);
    names += (names.empty() ? "" : " ") + r.tree;
  }

  // Run the session deck once
  write_file_atomic(folder + "/rc_session.sp",
                    spice::fill(t.session, {{"step_dir", step_dir}, {"trees", names}}, t.folder + "/rc_session.sp"));
  const auto run = spice::run_ngspice(folder, "rc_session.sp", "ngspice.log");

  // Parse the log
  Session s;
  s.exit_code = run.exit_code;
  s.log_path = run.log_path;
  std::ifstream log(run.log_path);
  std::stringstream text;
  text << log.rdbuf();
  s.finished = run.exit_code == 0 && text.str().find("\nDONE") != std::string::npos;
  s.rows = parse_proof_output(text.str(), run.log_path, requests, cap_points);
  for (auto& row : s.rows) {
    row.deck = fs::relative(step_dir + "/" + row.net + ".step.sp", deck_base).string();
    row.deck_sha256 = deck_sha256.at(row.net);
    row.sp_sha256 = inputs.at(row.net).sp_sha256;
    s.points_max = std::max(s.points_max, row.points);
  }
  return s;
}

}  // namespace

int cmd_prove(int argc, char** argv) {
  po::options_description o("tla prove");
  o.add_options()("help", "this text")("elmore", po::value<std::string>()->default_value("build/elmore/elmore.csv"), "sinks and T_D per tree")(
      "cases", po::value<std::string>()->default_value("tests/cases/rc"), "folder of NAME.sp")(
      "decks", po::value<std::string>()->default_value("decks"), "folder of rc_session.sp, rc_step.sp and rc_stage.sp")(
      "out", po::value<std::string>()->default_value("build/proof"), "run folder; measured.csv is written here")(
      "cap-points", po::value<long>()->default_value(100000), "time points a tree may take over its stages; over it, its sinks are unmeasured")(
      "stage-decades", po::value<double>()->default_value(6), "decades of time one tran may span; a wider run is cut into stages")(
      "vdd", po::value<double>()->default_value(0.7), "the step's height, V");
  const auto vm = parse_options(argc, argv, o);
  const auto start = std::chrono::steady_clock::now();
  const std::string out = fs::absolute(vm["out"].as<std::string>()).string();
  const std::string elmore_path = vm["elmore"].as<std::string>();
  const double vdd = vm["vdd"].as<double>(), decades = vm["stage-decades"].as<double>();
  const long cap_points = vm["cap-points"].as<long>();

  // Check every input before the run folder is touched, so that a refused start leaves it as it was.
  const auto elmore = read_elmore_csv(elmore_path);
  Templates t;
  t.folder = vm["decks"].as<std::string>();
  t.session = spice::read_template(t.folder + "/rc_session.sp");
  t.step = spice::read_template(t.folder + "/rc_step.sp");
  t.stage = spice::read_template(t.folder + "/rc_stage.sp");
  std::vector<std::string> order;
  std::map<std::string, std::vector<std::string>> sinks;
  std::map<std::string, TreeInput> inputs;
  for (const auto& e : elmore) {
    if (!inputs.count(e.net)) {
      order.push_back(e.net);
      inputs[e.net].td_min_ps = inputs[e.net].td_max_ps = e.td_ps;
    }
    sinks[e.net].push_back(e.sink);
    TreeInput& in = inputs[e.net];
    in.td_min_ps = std::min(in.td_min_ps, e.td_ps);
    in.td_max_ps = std::max(in.td_max_ps, e.td_ps);
  }
  for (const auto& tree : order) {
    TreeInput& in = inputs[tree];
    in.sp_path = fs::absolute(vm["cases"].as<std::string>() + "/" + tree + ".sp").string();
    // Look for every file first, because ngspice ends the whole session on a missing include.
    if (!fs::exists(in.sp_path)) throw InputError(in.sp_path, 0, "no SPICE netlist for tree " + tree);
    if (!(in.td_min_ps > 0)) throw InputError(elmore_path, 0, "tree " + tree + " has a sink with T_D <= 0");
    const std::string text = read_text_file(in.sp_path);
    in.sp_sha256 = sha256_hex(text);
    in.capacitors = scan_capacitors(text);
  }
  spice::resolve_ngspice();

  // Clear the earlier run, so that a stopped run leaves no measured.csv and a program that writes no log leaves no
  // old log to be read as this run's.
  fs::remove(out + "/measured.csv");
  fs::remove(out + "/ngspice.log");
  fs::remove(out + "/console_ngspice.log");
  fs::remove_all(out + "/decks");
  fs::remove_all(out + "/rerun");

  // Ramp T_D,min/1000 to 25 T_D,max
  std::vector<TreeRequest> requests;
  for (const auto& tree : order) {
    const TreeInput& in = inputs[tree];
    const double t_r = in.td_min_ps / 1000;
    requests.push_back({tree, sinks[tree], t_r, plan_stages(t_r, 25 * in.td_max_ps, decades)});
  }
  Session first = run_session(out, out, requests, inputs, t, vdd, cap_points);

  // Measure a t50 under 100 t_r again with t_r = t50/1000, every such sink of a tree in one run.
  std::vector<TreeRequest> reruns;
  for (const auto& req : requests) {
    TreeRequest again{req.tree, {}, 0, {}};
    double t50_min = 0;
    for (const auto& row : first.rows)
      if (row.net == req.tree && row.status == "ok" && row.t50_ps < 100 * req.t_r_ps) {
        again.sinks.push_back(row.sink);
        t50_min = again.sinks.size() == 1 ? row.t50_ps : std::min(t50_min, row.t50_ps);
      }
    if (again.sinks.empty()) continue;
    again.t_r_ps = t50_min / 1000;
    again.stages = plan_stages(again.t_r_ps, 25 * inputs[req.tree].td_max_ps, decades);
    reruns.push_back(again);
  }
  Session second;
  second.finished = true;
  if (!reruns.empty()) {
    second = run_session(out + "/rerun", out, reruns, inputs, t, vdd, cap_points);

    // Take the reruns' rows
    std::map<std::pair<std::string, std::string>, const MeasuredRow*> by_sink;
    for (const auto& row : second.rows) by_sink[{row.net, row.sink}] = &row;
    for (auto& row : first.rows) {
      const auto it = by_sink.find({row.net, row.sink});
      if (it == by_sink.end()) continue;
      const double t_r_before = row.t_r_ps, t50_before = row.t50_ps;
      row = *it->second;
      if (row.status == "ok" && row.t50_ps < 100 * row.t_r_ps)
        row = {row.net, row.sink, "t50 " + format_number(row.t50_ps) + " ps still under 100 t_r after a rerun with t_r " +
                                      format_number(row.t_r_ps) + " ps",
               row.points, row.t_r_ps, row.stages, 0, 0, 0, 0, 0, row.deck, row.deck_sha256, row.sp_sha256};
      else if (row.status != "ok")
        row.status = "rerun for t50 " + format_number(t50_before) + " ps under 100 t_r (t_r " + format_number(t_r_before) +
                     " ps): " + row.status;
    }
  }
  write_measured_csv(out + "/measured.csv", first.rows);

  // Report the run
  long unmeasured = 0;
  int stages_max = 0;
  for (const auto& r : first.rows) {
    unmeasured += r.status != "ok";
    stages_max = std::max(stages_max, r.stages);
    if (r.status != "ok") std::cout << "unmeasured " << r.net << "/" << r.sink << ": " << r.status << "\n";
  }
  long rerun_sinks = 0;
  for (const auto& r : reruns) rerun_sinks += static_cast<long>(r.sinks.size());
  const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  std::cout << "proof: " << requests.size() << " trees, " << first.rows.size() << " sinks, most stages of a tree "
            << stages_max << ", most time points of a tree " << std::max(first.points_max, second.points_max) << ", "
            << rerun_sinks << " sinks measured again with t_r = t50/1000 (" << reruns.size()
            << " trees), ngspice exit " << first.exit_code << (reruns.empty() ? "" : " and " + std::to_string(second.exit_code))
            << ", " << seconds << " s\n";
  for (const Session* s : {&first, &second})
    if (!s->finished) {
      std::cout << "error: the ngspice session did not finish; see " << s->log_path << "\n";
      return 2;
    }
  return unmeasured ? 2 : 0;
}

int cmd_check_proof(int argc, char** argv) {
  po::options_description o("tla check proof");
  o.add_options()("help", "this text")("elmore", po::value<std::string>()->default_value("build/elmore/elmore.csv"), "the engine's table")(
      "measured", po::value<std::string>()->default_value("build/proof/measured.csv"), "ngspice's measurements")(
      "cases", po::value<std::string>()->default_value("tests/cases/rc"), "folder of the NAME.sp that were measured");
  const auto vm = parse_options(argc, argv, o,
                        "The moment, bound and single-RC checks. Exit 0: all hold; 1: a check missed; 2: a sink is unmeasured, "
                        "an input is missing or garbled, or a NAME.sp or deck changed since it was measured.");

  // Read the tables
  const auto elmore = read_elmore_csv(vm["elmore"].as<std::string>());
  const auto measured = read_current_measurements(vm["measured"].as<std::string>(), vm["cases"].as<std::string>());

  // Check and print the figures
  const auto r = check_proof(elmore, measured);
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

}  // namespace tla::proof
