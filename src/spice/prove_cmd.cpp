// tla prove: one ngspice session step-drives every tree of elmore.csv (decks/rc_session.sp sourcing one
// filled decks/rc_step.sp per tree) and writes measured.csv. The proof simulates NAME.sp, never the SPEF.
#include <boost/program_options.hpp>
#include <algorithm>
#include <chrono>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

#include "rc/spice_rc.hpp"
#include "spice/deck.hpp"
#include "spice/measure.hpp"
#include "spice/proof.hpp"
#include "spice/run.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

namespace po = boost::program_options;
namespace fs = std::filesystem;
using namespace tla;

int cmd_prove(int argc, char** argv) {
  po::options_description o("tla prove");
  o.add_options()("help", "this text")("elmore", po::value<std::string>()->default_value("build/elmore/elmore.csv"), "sinks and T_D per tree")(
      "cases", po::value<std::string>()->default_value("tests/cases/rc"), "folder of NAME.sp")(
      "decks", po::value<std::string>()->default_value("decks"), "folder of rc_session.sp and rc_step.sp")(
      "out", po::value<std::string>()->default_value("build/proof"), "run folder; measured.csv is written here")(
      "cap-points", po::value<long>()->default_value(100000), "time points a tree may take; over it, its sinks are unmeasured")(
      "vdd", po::value<double>()->default_value(0.7), "the step's height, V");
  po::variables_map vm;
  po::store(po::command_line_parser(argc, argv).options(o).run(), vm);
  if (vm.count("help")) {
    std::cout << o;
    return 0;
  }
  po::notify(vm);
  const auto start = std::chrono::steady_clock::now();
  const auto elmore = spice::read_elmore_csv(vm["elmore"].as<std::string>());
  const std::string out = vm["out"].as<std::string>(), decks = vm["decks"].as<std::string>();
  const std::string step = spice::read_template(decks + "/rc_step.sp");
  const std::string session = spice::read_template(decks + "/rc_session.sp");

  // Per tree, in the table's order: its sinks and the spread of T_D that sets the ramp and the window.
  std::vector<spice::TreeRequest> requests;
  std::map<std::string, std::pair<double, double>> span;
  for (const auto& e : elmore) {
    if (requests.empty() || requests.back().tree != e.net) requests.push_back({e.net, {}, 0});
    requests.back().sinks.push_back(e.sink);
    auto [it, fresh] = span.try_emplace(e.net, e.td_ps, e.td_ps);
    if (!fresh) it->second = {std::min(it->second.first, e.td_ps), std::max(it->second.second, e.td_ps)};
  }
  const std::string step_dir = fs::absolute(out + "/decks").string();
  fs::remove_all(step_dir);
  std::string names;
  for (auto& r : requests) {
    const std::string sp = fs::absolute(vm["cases"].as<std::string>() + "/" + r.tree + ".sp").string();
    // ngspice ends the whole session on a missing include, so every file is looked for first.
    if (!fs::exists(sp)) throw InputError(sp, 0, "no SPICE netlist for tree " + r.tree);
    const auto [td_min, td_max] = span[r.tree];
    if (!(td_min > 0)) throw InputError(vm["elmore"].as<std::string>(), 0, "tree " + r.tree + " has a sink with T_D <= 0");
    const double t_r = td_min / 100 * 1e-12, tstop = 25 * td_max * 1e-12;
    r.tstop_ps = tstop * 1e12;
    std::string sinks, save;
    for (const auto& s : r.sinks) {
      const std::string node = rc::spice_pin_node(s);
      sinks += (sinks.empty() ? "" : " ") + node;
      save += (save.empty() ? "" : " ") + ("v(" + node + ")");
    }
    const std::string deck = spice::fill(step,
                                         {{"tree", r.tree},
                                          {"sp_path", sp},
                                          {"vdd", format_number(vm["vdd"].as<double>())},
                                          {"t_r", format_number(t_r)},
                                          {"tstep", format_number(t_r)},
                                          {"tstop", format_number(tstop)},
                                          {"tmax", format_number(tstop / 2000)},
                                          {"sinks", sinks},
                                          {"save", save}},
                                         decks + "/rc_step.sp");
    write_file_atomic(step_dir + "/" + r.tree + ".step.sp", deck);
    names += (names.empty() ? "" : " ") + r.tree;
  }
  write_file_atomic(out + "/rc_session.sp", spice::fill(session, {{"step_dir", step_dir}, {"trees", names}}, decks + "/rc_session.sp"));
  const auto run = spice::run_ngspice(fs::absolute(out).string(), "rc_session.sp", "ngspice.log");
  std::ifstream log(run.log_path);
  std::stringstream text;
  text << log.rdbuf();
  const auto rows = spice::parse_proof_output(text.str(), run.log_path, requests, vm["cap-points"].as<long>());
  spice::write_measured_csv(out + "/measured.csv", rows);
  long unmeasured = 0, points_max = 0;
  for (const auto& r : rows) {
    unmeasured += r.status != "ok";
    points_max = std::max(points_max, r.points);
    if (r.status != "ok") std::cout << "unmeasured " << r.net << "/" << r.sink << ": " << r.status << "\n";
  }
  const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  std::cout << "proof: " << requests.size() << " trees, " << rows.size() << " sinks, one ngspice session (exit "
            << run.exit_code << "), most time points of a tree " << points_max << ", " << seconds << " s\n";
  if (run.exit_code != 0 || text.str().find("\nDONE") == std::string::npos) {
    std::cout << "error: the ngspice session did not finish; see " << run.log_path << "\n";
    return 2;
  }
  return unmeasured ? 2 : 0;
}
