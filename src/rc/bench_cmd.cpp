// tla bench
#include <boost/program_options.hpp>
#include <algorithm>
#include <chrono>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include "commands.hpp"
#include "logs/sta_log.hpp"
#include "rc/bench.hpp"
#include "rc/elmore.hpp"
#include "rc/spef.hpp"
#include "spice/run.hpp"
#include "util/cli.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"
#include "util/progress.hpp"

namespace po = boost::program_options;

namespace tla::rc {

namespace {

struct BenchCase {
  std::string name;
  int nets = 0, sinks_per_net = 0;
};

// Time OpenSTA's read_spef
double sta_read_seconds(const std::string& folder, const std::string& module, const std::string& liberty, const std::string& script) {
  const std::string sta = env_or("TLA_STA", "sta");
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
  const auto vm = parse_options(argc, argv, o);

  // Check the sizes and files
  const int nodes = vm["nodes"].as<int>(), nets = vm["nets"].as<int>();
  if (nets < 1 || nodes % nets != 0)
    throw po::error("--nodes must be a multiple of --nets");
  const std::string out = std::filesystem::absolute(vm["out"].as<std::string>()).string();
  const std::string liberty = std::filesystem::absolute(vm["liberty"].as<std::string>()).string();
  const std::string script = std::filesystem::absolute(vm["sta-script"].as<std::string>()).string();
  for (const auto& path : {liberty, script})
    if (!std::filesystem::exists(path)) throw InputError(path, 0, "no such file for the benchmark");

  // Report each part on standard error, because standard output holds the figures that tla report quotes.
  const BenchCase cases[] = {{"one_net", 1, vm["sinks"].as<int>()}, {"split", nets, vm["split-sinks"].as<int>()}};
  const size_t parts = 1 + 3 * (sizeof cases / sizeof cases[0]);
  Progress progress("bench", parts, "parts", std::cerr, std::chrono::seconds(0));
  std::cerr << "bench: " << parts << " parts on one core: the Elmore walk, then per SPEF its writing, tla's read and OpenSTA's read\n";

  // Time the Elmore walk alone
  double best = 1e30, checksum = 0;
  {
    const auto trees = bench_trees(1, nodes, vm["sinks"].as<int>(), 1);
    ElmoreWorkspace work;
    std::vector<SinkDelay> d;
    for (int r = 0; r < vm["repeat"].as<int>(); ++r) {
      const auto start = std::chrono::steady_clock::now();
      elmore_into(trees[0], work, d);
      const double s = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
      best = std::min(best, s);
      checksum = d.back().td_ps + d.back().m2_ps2;
    }
  }
  progress.step();
  std::cout << "bench_nodes = " << nodes << "\nwalk_seconds_best = " << best << "\nelmore_nodes_per_s = " << nodes / best
            << "\nnote: the walk alone, T_D, T_int, T_ext and m2 of every node of the one-net tree, one core, best of "
            << vm["repeat"].as<int>() << " passes, the engine's arrays reused from pass to pass (checksum " << checksum << ")\n";

  // Time SPEF text to T_D
  bool goal = true;
  for (const auto& c : cases) {
    const std::string module = "bench_" + c.name;
    {
      const auto trees = bench_trees(c.nets, nodes / c.nets, c.sinks_per_net, 1);
      write_file_atomic(out + "/" + module + ".spef", write_spef(trees, module, "tla bench"));
      write_file_atomic(out + "/" + module + ".v", bench_verilog(module, trees));
    }
    progress.step();
    const auto ours = time_read_and_elmore(out + "/" + module + ".spef");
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

}  // namespace tla::rc
