// tla report and tla bench
#include <boost/program_options.hpp>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

#include "logs/sta_log.hpp"
#include "rc/bench.hpp"
#include "rc/cases.hpp"
#include "rc/elmore.hpp"
#include "rc/spef.hpp"
#include "report/histogram.hpp"
#include "report/markdown.hpp"
#include "proof/proof.hpp"
#include "spice/run.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"
#include "util/progress.hpp"

namespace po = boost::program_options;
using namespace tla;

int cmd_report(int argc, char** argv) {
  po::options_description o("tla report");
  o.add_options()("help", "this text")("elmore", po::value<std::string>()->default_value("build/elmore/elmore.csv"), "the engine's table")(
      "measured", po::value<std::string>()->default_value("build/proof/measured.csv"), "ngspice's measurements")(
      "cases", po::value<std::string>()->default_value("tests/cases/rc"), "folder of the NAME.sp that were measured")(
      "out", po::value<std::string>()->default_value("build/report"), "folder for elmore.md and the SVG figures")(
      "made-by", po::value<std::string>()->default_value(""), "a line naming the command, commit and tool versions")(
      "bench", po::value<std::string>()->default_value(""), "output of tla bench, to quote");
  po::variables_map vm;
  po::store(po::command_line_parser(argc, argv).options(o).run(), vm);
  if (vm.count("help")) {
    std::cout << o;
    return 0;
  }
  po::notify(vm);
  const auto elmore = proof::read_elmore_csv(vm["elmore"].as<std::string>());
  auto measured = proof::read_measured_csv(vm["measured"].as<std::string>());
  // Refuse rows whose NAME.sp or deck changed since they were measured, as check proof does
  const std::string run_dir = std::filesystem::path(vm["measured"].as<std::string>()).parent_path().string();
  std::vector<std::string> before;
  for (const auto& m : measured) before.push_back(m.status);
  proof::refuse_changed_inputs(measured, vm["cases"].as<std::string>(), run_dir.empty() ? "." : run_dir);
  std::string stale;
  for (size_t i = 0; i < measured.size(); ++i)
    if (measured[i].status != before[i]) stale += "\n  " + measured[i].net + "/" + measured[i].sink + ": " + measured[i].status;
  if (!stale.empty()) throw RunError("measured.csv holds rows whose inputs changed; run tla prove again:" + stale);
  const auto check = proof::check_proof(elmore, measured);
  std::map<std::pair<std::string, std::string>, proof::MeasuredRow> by;
  for (const auto& m : measured) by[{m.net, m.sink}] = m;
  std::vector<report::Sample> ln2_depth, ln2_branch, ln2_family, td_depth, td_branch, td_family;
  for (const auto& e : elmore) {
    const auto it = by.find({e.net, e.sink});
    if (it == by.end() || it->second.status != "ok") continue;
    const double ln2 = std::log(2.0) * e.td_ps / it->second.t50_ps, td = e.td_ps / it->second.t50_ps;
    ln2_depth.push_back({report::depth_group(e.depth), ln2});
    ln2_branch.push_back({report::branch_group(e.branch_nodes), ln2});
    ln2_family.push_back({e.family, ln2});
    td_depth.push_back({report::depth_group(e.depth), td});
    td_branch.push_back({report::branch_group(e.branch_nodes), td});
    td_family.push_back({e.family, td});
  }
  if (ln2_depth.empty()) throw RunError("no measured sink to report");
  const std::string out = vm["out"].as<std::string>();
  std::ostringstream md;
  md << "# Elmore delay against ngspice's step response\n\n";
  if (!vm["made-by"].as<std::string>().empty()) md << vm["made-by"].as<std::string>() << "\n\n";
  md << "Per sink: ln(2)*T_D/t50 (the single-pole 50% estimate over the simulated 50% delay) and T_D/t50 (at or above 1 "
        "where the Elmore bound holds). Bins of 0.1; values outside the range fall into the end bins.\n\n";
  md << "## Figures of the proof\n\n| figure | value |\n|---|---:|\n";
  for (const auto& [name, value] : check.figures) md << "| " << name << " | " << format_number(value) << " |\n";
  for (const auto& n : check.notes) md << "\n" << n << "\n";
  const std::pair<const char*, std::vector<report::Sample>*> tables[] = {
      {"ln(2)*T_D/t50 by sink depth", &ln2_depth}, {"ln(2)*T_D/t50 by branch nodes on the path", &ln2_branch},
      {"ln(2)*T_D/t50 by family", &ln2_family},    {"T_D/t50 by sink depth", &td_depth},
      {"T_D/t50 by branch nodes on the path", &td_branch}, {"T_D/t50 by family", &td_family}};
  int k = 0;
  for (const auto& [title, samples] : tables) {
    const bool ln2 = k < 3;
    const auto h = report::make_histogram(title, *samples, ln2 ? 0.4 : 0.8, ln2 ? 1.6 : 2.0, 12);
    md << "\n## " << title << "\n\n" << report::markdown_table(h) << "\n";
    const std::string svg = "elmore_" + std::to_string(++k) + ".svg";
    write_file_atomic(out + "/" + svg, report::svg_chart(h));
    md << report::markdown_image(title, svg);
  }
  if (!vm["bench"].as<std::string>().empty()) {
    std::ifstream in(vm["bench"].as<std::string>());
    if (!in) throw InputError(vm["bench"].as<std::string>(), 0, "cannot open the benchmark's output");
    std::stringstream bench;
    bench << in.rdbuf();
    md << "\n## Engine speed beside OpenSTA (tla bench, one core, not a timed test)\n\n"
       << report::bench_table(bench.str(), vm["bench"].as<std::string>()) << "\n```\n" << bench.str() << "```\n";
  }
  if (!check.misses.empty()) {
    md << "\n## Misses\n\n";
    for (const auto& m : check.misses) md << "- " << m << "\n";
  }
  write_file_atomic(out + "/elmore.md", md.str());
  std::cout << "report written to " << out << "/elmore.md\n";
  return 0;
}

namespace {

struct BenchCase {
  std::string name;
  int nets = 0, sinks_per_net = 0;
};

// OpenSTA's read_spef of a benchmark file, timed inside its own session (sta/bench_read.tcl).
double sta_read_seconds(const std::string& folder, const std::string& module, const std::string& liberty, const std::string& script) {
  const char* program = std::getenv("TLA_STA");
  const std::string sta = program && *program ? program : "sta";
  const std::string log = folder + "/" + module + ".sta.log";
  const std::string command = "TLA_LIBERTY='" + liberty + "' TLA_VERILOG='" + folder + "/" + module + ".v' TLA_TOP=" + module +
                              " TLA_SPEF='" + folder + "/" + module + ".spef' '" + sta + "' -no_init -exit '" + script + "'";
  const int code = spice::run_shell(command, folder, log);
  std::ifstream in(log);
  std::stringstream text;
  text << in.rdbuf();
  if (code != 0) throw RunError("OpenSTA's read of " + module + ".spef exited with " + std::to_string(code) + "; see " + log);
  return logs::read_spef_seconds(text.str(), log);
}

}  // namespace

int cmd_bench(int argc, char** argv) {
  po::options_description o("tla bench");
  o.add_options()("help", "this text")("nodes", po::value<int>()->default_value(1000000), "nodes of each benchmark SPEF")(
      "nets", po::value<int>()->default_value(10000), "nets of the split SPEF, of nodes/nets nodes each")(
      "sinks", po::value<int>()->default_value(100), "sinks of the one-net SPEF")(
      "split-sinks", po::value<int>()->default_value(10), "sinks of each net of the split SPEF")(
      "repeat", po::value<int>()->default_value(5), "passes of the Elmore walk timed; the best is printed")(
      "out", po::value<std::string>()->default_value("build/bench"), "folder for the benchmark's SPEF, Verilog and OpenSTA logs")(
      "liberty", po::value<std::string>()->default_value("sta/ports_only.lib"), "the Liberty OpenSTA links the ports with")(
      "sta-script", po::value<std::string>()->default_value("sta/bench_read.tcl"), "OpenSTA's timed read_spef");
  po::variables_map vm;
  po::store(po::command_line_parser(argc, argv).options(o).run(), vm);
  if (vm.count("help")) {
    std::cout << o;
    return 0;
  }
  po::notify(vm);
  const int nodes = vm["nodes"].as<int>(), nets = vm["nets"].as<int>();
  if (nets < 1 || nodes % nets != 0)
    throw po::error("--nodes must be a multiple of --nets");
  const std::string out = std::filesystem::absolute(vm["out"].as<std::string>()).string();
  const std::string liberty = std::filesystem::absolute(vm["liberty"].as<std::string>()).string();
  const std::string script = std::filesystem::absolute(vm["sta-script"].as<std::string>()).string();
  for (const auto& path : {liberty, script})
    if (!std::filesystem::exists(path)) throw InputError(path, 0, "no such file for the benchmark");

  // Report each part on standard error, since standard output is the figures that tla report quotes
  const BenchCase cases[] = {{"one_net", 1, vm["sinks"].as<int>()}, {"split", nets, vm["split-sinks"].as<int>()}};
  const size_t parts = 1 + 3 * (sizeof cases / sizeof cases[0]);
  Progress progress("bench", parts, "parts", std::cerr, std::chrono::seconds(0));
  std::cerr << "bench: " << parts << " parts on one core: the Elmore walk, then per SPEF its writing, tla's read and OpenSTA's read\n";

  // Time the Elmore walk alone on the one-net tree
  double best = 1e30, checksum = 0;
  {
    const auto trees = rc::bench_trees(1, nodes, vm["sinks"].as<int>(), 1);
    rc::ElmoreWorkspace work;
    std::vector<rc::SinkDelay> d;
    for (int r = 0; r < vm["repeat"].as<int>(); ++r) {
      const auto start = std::chrono::steady_clock::now();
      rc::elmore_into(trees[0], work, d);
      const double s = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
      best = std::min(best, s);
      checksum = d.back().td_ps + d.back().m2_ps2;
    }
  }
  progress.step();
  std::cout << "bench_nodes = " << nodes << "\nwalk_seconds_best = " << best << "\nelmore_nodes_per_s = " << nodes / best
            << "\nnote: the walk alone, T_D, T_int, T_ext and m2 of every node of the one-net tree, one core, best of "
            << vm["repeat"].as<int>() << " passes, the engine's arrays reused from pass to pass (checksum " << checksum << ")\n";

  // Time SPEF text to T_D beside OpenSTA's read_spef of the same file
  bool goal = true;
  for (const auto& c : cases) {
    const std::string module = "bench_" + c.name;
    {
      const auto trees = rc::bench_trees(c.nets, nodes / c.nets, c.sinks_per_net, 1);
      write_file_atomic(out + "/" + module + ".spef", rc::write_spef(trees, module, "tla bench"));
      write_file_atomic(out + "/" + module + ".v", rc::bench_verilog(module, trees));
    }
    progress.step();
    const auto ours = rc::time_read_and_elmore(out + "/" + module + ".spef");
    progress.step();
    if (ours.nodes != nodes || ours.nets != c.nets || !(ours.td_sum_ps > 0))
      throw RunError("the benchmark read " + std::to_string(ours.nodes) + " nodes in " + std::to_string(ours.nets) + " nets of " + module + ".spef");
    const double theirs = sta_read_seconds(out, module, liberty, script);
    progress.step();
    const double ratio = ours.seconds / theirs;
    goal = goal && ratio < 1;
    std::cout << c.name << "_nets = " << ours.nets << "\n"
              << c.name << "_nodes = " << ours.nodes << "\n"
              << c.name << "_sinks = " << ours.sinks << "\n"
              << c.name << "_tla_read_td_s = " << ours.seconds << "\n"
              << c.name << "_sta_read_spef_s = " << theirs << "\n"
              << c.name << "_ratio = " << ratio << "\n";
  }
  std::cout << "read_goal_met = " << (goal ? "yes" : "no")
            << "\nnote: tla_read_td_s is SPEF text to T_D of every sink (the file read, every tree built, the Elmore passes), "
               "one pass on one core; sta_read_spef_s is OpenSTA's read_spef alone of the same file in the same run, after its "
               "Liberty and Verilog are linked; the goal is a ratio under 1 in both cases\n";
  return 0;
}
