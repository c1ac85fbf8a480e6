// tla report
#include <boost/program_options.hpp>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

#include "commands.hpp"
#include "proof/proof.hpp"
#include "report/delay_metrics.hpp"
#include "report/histogram.hpp"
#include "report/markdown.hpp"
#include "util/cli.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

namespace po = boost::program_options;

namespace tla::report {

int cmd_report(int argc, char** argv) {
  po::options_description o("tla report");
  o.add_options()("help", "this text")("elmore", po::value<std::string>()->default_value("build/elmore/elmore.csv"), "the engine's table")(
      "measured", po::value<std::string>()->default_value("build/proof/measured.csv"), "ngspice's measurements")(
      "cases", po::value<std::string>()->default_value("tests/cases/rc"), "folder of the NAME.sp that were measured")(
      "out", po::value<std::string>()->default_value("build/report"), "folder for elmore.md and the SVG figures")(
      "made-by", po::value<std::string>()->default_value(""), "a line naming the command, commit and tool versions")(
      "bench", po::value<std::string>()->default_value(""), "output of tla bench, to quote");
  const auto vm = parse_options(argc, argv, o);

  // Refuse stale rows
  const auto elmore = proof::read_elmore_csv(vm["elmore"].as<std::string>());
  auto measured = proof::read_measured_csv(vm["measured"].as<std::string>());
  const std::string run_dir = std::filesystem::path(vm["measured"].as<std::string>()).parent_path().string();
  std::vector<std::string> before;
  for (const auto& m : measured) before.push_back(m.status);
  proof::refuse_changed_inputs(measured, vm["cases"].as<std::string>(), run_dir.empty() ? "." : run_dir);
  std::string stale;
  for (size_t i = 0; i < measured.size(); ++i)
    if (measured[i].status != before[i]) stale += "\n  " + measured[i].net + "/" + measured[i].sink + ": " + measured[i].status;
  if (!stale.empty()) throw RunError("measured.csv holds rows whose inputs changed; run tla prove again:" + stale);

  // Group each sink's ratios
  const auto check = proof::check_proof(elmore, measured);
  std::map<std::pair<std::string, std::string>, proof::MeasuredRow> by;
  for (const auto& m : measured) by[{m.net, m.sink}] = m;
  std::vector<Sample> ln2_depth, ln2_branch, ln2_family, td_depth, td_branch, td_family, d2m_depth, d2m_branch;
  std::vector<SinkD2m> d2m_sinks;
  for (const auto& e : elmore) {
    const auto it = by.find({e.net, e.sink});
    if (it == by.end() || it->second.status != "ok") continue;
    const double t50 = it->second.t50_ps;
    const double ln2 = std::log(2.0) * e.td_ps / t50, td = e.td_ps / t50;
    ln2_depth.push_back({depth_group(e.depth), ln2});
    ln2_branch.push_back({branch_group(e.branch_nodes), ln2});
    ln2_family.push_back({e.family, ln2});
    td_depth.push_back({depth_group(e.depth), td});
    td_branch.push_back({branch_group(e.branch_nodes), td});
    td_family.push_back({e.family, td});
    const SinkD2m d = sink_d2m(e, it->second);
    d2m_depth.push_back({depth_group(e.depth), d.d2m_ps / t50});
    d2m_branch.push_back({branch_group(e.branch_nodes), d.d2m_ps / t50});
    d2m_sinks.push_back(d);
  }
  if (ln2_depth.empty()) throw RunError("no measured sink to report");

  // Write the report
  const std::string out = vm["out"].as<std::string>();
  std::ostringstream md;
  md << "# Elmore delay against ngspice's step response\n\n";
  if (!vm["made-by"].as<std::string>().empty()) md << vm["made-by"].as<std::string>() << "\n\n";
  md << "Per sink: ln(2)*T_D/t50 (the single-pole 50% estimate over the simulated 50% delay), T_D/t50 (at or above 1 "
        "where the Elmore bound holds) and D2M/t50, where D2M = ln(2)*m1^2/sqrt(m2) is the delay metric of the first two "
        "moments (\"RC delay metrics for performance optimization\", section on D2M). Bins of 0.1; values outside the range "
        "fall into the end bins.\n\n";
  md << "## Figures of the proof\n\n| figure | value |\n|---|---:|\n";
  for (const auto& [name, value] : check.figures) md << "| " << name << " | " << format_number(value) << " |\n";
  for (const auto& n : check.notes) md << "\n" << n << "\n";
  const std::pair<const char*, std::vector<Sample>*> tables[] = {
      {"ln(2)*T_D/t50 by sink depth", &ln2_depth}, {"ln(2)*T_D/t50 by branch nodes on the path", &ln2_branch},
      {"ln(2)*T_D/t50 by family", &ln2_family},    {"T_D/t50 by sink depth", &td_depth},
      {"T_D/t50 by branch nodes on the path", &td_branch}, {"T_D/t50 by family", &td_family},
      {"D2M/t50 by sink depth", &d2m_depth},       {"D2M/t50 by branch nodes on the path", &d2m_branch}};
  int k = 0;
  for (const auto& [title, samples] : tables) {
    if (k == 6) md << "\n" << d2m_section(d2m_sinks);
    const bool td = k >= 3 && k < 6;
    const auto h = make_histogram(title, *samples, td ? 0.8 : 0.4, td ? 2.0 : 1.6, 12);
    md << "\n## " << title << "\n\n" << markdown_table(h) << "\n";
    const std::string svg = "elmore_" + std::to_string(++k) + ".svg";
    write_file_atomic(out + "/" + svg, svg_chart(h));
    md << markdown_image(title, svg);
  }
  if (!vm["bench"].as<std::string>().empty()) {
    std::ifstream in(vm["bench"].as<std::string>());
    if (!in) throw InputError(vm["bench"].as<std::string>(), 0, "cannot open the benchmark's output");
    std::stringstream bench;
    bench << in.rdbuf();
    md << "\n## Engine speed beside OpenSTA (tla bench, one core, not a timed test)\n\n"
       << bench_table(bench.str(), vm["bench"].as<std::string>()) << "\n```\n" << bench.str() << "```\n";
  }
  if (!check.misses.empty()) {
    md << "\n## Misses\n\n";
    for (const auto& m : check.misses) md << "- " << m << "\n";
  }
  write_file_atomic(out + "/elmore.md", md.str());
  std::cout << "report written to " << out << "/elmore.md\n";
  return 0;
}

}  // namespace tla::report
