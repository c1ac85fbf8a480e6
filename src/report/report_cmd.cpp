// tla report and tla bench.
#include <boost/program_options.hpp>
#include <chrono>
#include <cmath>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

#include "rc/cases.hpp"
#include "rc/elmore.hpp"
#include "report/histogram.hpp"
#include "report/markdown.hpp"
#include "spice/proof.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

namespace po = boost::program_options;
using namespace tla;

int cmd_report(int argc, char** argv) {
  po::options_description o("tla report");
  o.add_options()("help", "this text")("elmore", po::value<std::string>()->default_value("build/elmore/elmore.csv"), "the engine's table")(
      "measured", po::value<std::string>()->default_value("build/proof/measured.csv"), "ngspice's measurements")(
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
  const auto elmore = spice::read_elmore_csv(vm["elmore"].as<std::string>());
  const auto measured = spice::read_measured_csv(vm["measured"].as<std::string>());
  const auto check = spice::check_proof(elmore, measured);
  std::map<std::pair<std::string, std::string>, spice::MeasuredRow> by;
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
    md << "Figure: " << svg << "\n";
  }
  if (!vm["bench"].as<std::string>().empty()) {
    std::ifstream in(vm["bench"].as<std::string>());
    if (!in) throw InputError(vm["bench"].as<std::string>(), 0, "cannot open the benchmark's output");
    md << "\n## Engine speed (tla bench, one core, not a timed test)\n\n```\n" << in.rdbuf() << "```\n";
  }
  if (!check.misses.empty()) {
    md << "\n## Misses\n\n";
    for (const auto& m : check.misses) md << "- " << m << "\n";
  }
  write_file_atomic(out + "/elmore.md", md.str());
  std::cout << "report written to " << out << "/elmore.md\n";
  return 0;
}

int cmd_bench(int argc, char** argv) {
  po::options_description o("tla bench");
  o.add_options()("help", "this text")("nodes", po::value<int>()->default_value(1000000), "nodes of the generated tree")(
      "repeat", po::value<int>()->default_value(5), "passes timed; the best is printed");
  po::variables_map vm;
  po::store(po::command_line_parser(argc, argv).options(o).run(), vm);
  if (vm.count("help")) {
    std::cout << o;
    return 0;
  }
  po::notify(vm);
  const int n = vm["nodes"].as<int>();
  // A random tree: each node hangs on one of the 64 nodes before it, so paths are deep and branching.
  rc::Rng rng(1);
  rc::Tree t;
  t.name = "bench";
  t.nodes.resize(n);
  t.nodes[0].name = "in";
  for (int k = 1; k < n; ++k) {
    auto& node = t.nodes[k];
    node.parent = std::max(0, k - rng.integer(1, 64));
    node.r_parent_ohm = rng.uniform(5, 900);
    node.c_wire_ff = rng.uniform(0.1, 4);
  }
  for (int k = 1; k < n; ++k) t.nodes[k].is_sink = false;
  std::vector<int> children(n, 0);
  for (int k = 1; k < n; ++k) ++children[t.nodes[k].parent];
  for (int k = 1; k < n; ++k)
    if (!children[k]) {
      t.nodes[k].is_sink = true;
      t.nodes[k].c_pin_ff = 1.0;
    }
  double best = 1e30, checksum = 0;
  rc::ElmoreWorkspace work;
  std::vector<rc::SinkDelay> d;
  for (int r = 0; r < vm["repeat"].as<int>(); ++r) {
    const auto start = std::chrono::steady_clock::now();
    rc::elmore_into(t, work, d);
    const double s = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    best = std::min(best, s);
    checksum = d.back().td_ps + d.back().m2_ps2;
  }
  std::cout << "bench_nodes = " << n << "\nbench_seconds_best = " << best << "\nelmore_nodes_per_s = " << n / best
            << "\nnote: T_D, T_int, T_ext and m2 of every node, one core, best of " << vm["repeat"].as<int>()
            << " passes, the engine's arrays reused from pass to pass (checksum " << checksum << ")\n";
  return 0;
}
