// tla audit-compare
#include <boost/program_options.hpp>
#include <iostream>
#include <set>

#include "commands.hpp"
#include "study/arrival_compare.hpp"
#include "util/cli.hpp"
#include "util/csv.hpp"

namespace po = boost::program_options;

namespace tla::study {

int cmd_audit_compare(int argc, char** argv) {
  po::options_description o("tla audit-compare");
  o.add_options()("help", "this text")("reference", po::value<std::string>()->required(), "a study folder (OUT/CORNER of tla audit)")(
      "candidate", po::value<std::string>()->required(), "a second run of the same study")(
      "limit-ps", po::value<double>()->default_value(0.1), "largest change allowed at any arrival")(
      "skip-predictor", po::value<std::vector<std::string>>(), "leave this predictor's findings out of both runs, repeatable (one the reference predates)");
  const auto vm = parse_options(argc, argv, o,
                                "Compares every simulated arrival of two runs of the study (findings.csv and every ngspice run's "
                                "figures); exits 1 if any moved by more than the limit.");

  // Compare every arrival
  const double limit = vm["limit-ps"].as<double>();
  std::set<std::string> skip;
  if (vm.count("skip-predictor"))
    for (const auto& name : vm["skip-predictor"].as<std::vector<std::string>>()) skip.insert(name);
  const auto reference = read_arrivals(vm["reference"].as<std::string>(), skip);
  const auto candidate = read_arrivals(vm["candidate"].as<std::string>(), skip);
  const auto c = compare_arrivals(reference, candidate, limit);
  std::cout << "audit-compare: " << c.compared << " arrivals\n"
            << "largest_change_ps = " << format_number(c.largest_ps) << " at " << c.where << " (" << format_number(c.reference_ps)
            << " against " << format_number(c.candidate_ps) << " ps)\n"
            << "over_limit = " << c.over << " (limit " << format_number(limit) << " ps)\n";
  return c.over ? 1 : 0;
}

}  // namespace tla::study
