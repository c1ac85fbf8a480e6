// tla audit-sets
#include <boost/program_options.hpp>
#include <iostream>

#include "commands.hpp"
#include "study/sets_report.hpp"
#include "study/study_set.hpp"
#include "util/cli.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

namespace po = boost::program_options;

namespace tla::study {

int cmd_audit_sets(int argc, char** argv) {
  po::options_description o("tla audit-sets");
  o.add_options()("help", "this text")(
      "findings", po::value<std::vector<std::string>>()->required(),
      "one set's findings, repeatable: OUT/CORNER/findings.csv for R, OUT/FLAVOUR-CORNER/findings.csv for the others, with run.csv beside it")(
      "out", po::value<std::string>()->default_value("build/report/audit-sets.md"), "the summary")(
      "made-by", po::value<std::string>(), "a line naming the command, commit and tool versions (default: made from this command)");
  const auto vm = parse_options(argc, argv, o,
                                "Writes the summary over the study's sets: each predictor's share within 10% and worst miss at each "
                                "set, where P1 and P2 break by tree family, how the worst misses move from ff to ss, and each set's "
                                "time and CPU.");

  // Read every set
  std::vector<SetFindings> sets;
  for (const auto& path : vm["findings"].as<std::vector<std::string>>()) sets.push_back(read_set_findings(path));
  const std::string made_by = vm.count("made-by") ? vm["made-by"].as<std::string>() : made_by_line(argc, argv);
  const std::string md = sets_report(sets, made_by);
  write_file_atomic(vm["out"].as<std::string>(), md);

  // Print each set's cost
  double wall = 0, cpu = 0;
  for (const auto& s : sets) {
    std::cout << "audit_set " << set_name(s.set) << ": wall_s = " << format_number(s.run.wall_s) << ", ngspice_cpu_s = " << format_number(s.run.ngspice_cpu_s)
              << ", sta_cpu_s = " << format_number(s.run.sta_cpu_s) << ", workers = " << s.run.workers << "\n";
    wall += s.run.wall_s;
    cpu += s.run.ngspice_cpu_s;
  }
  std::cout << "audit_sets = " << sets.size() << "\naudit_sets_wall_s = " << format_number(wall) << "\naudit_sets_ngspice_cpu_s = " << format_number(cpu)
            << "\nwrote " << vm["out"].as<std::string>() << "\n";
  return 0;
}

}  // namespace tla::study
