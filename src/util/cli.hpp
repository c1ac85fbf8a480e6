#pragma once
// Options of a tla subcommand: --help prints the usage and the options and exits.
#include <boost/program_options.hpp>
#include <cmath>
#include <cstdlib>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace tla {

inline boost::program_options::variables_map parse_options(int argc, char** argv,
                                                           const boost::program_options::options_description& opts,
                                                           const std::string& usage) {
  namespace po = boost::program_options;
  po::variables_map vm;
  po::store(po::command_line_parser(argc, argv).options(opts).run(), vm);
  if (vm.count("help")) {
    std::cout << usage << "\n" << opts;
    std::exit(0);
  }
  po::notify(vm);
  return vm;
}

// Refuses a value of a numeric option (a slew) that is not a finite number over 0, before any run starts.
inline void require_positive(const std::vector<double>& values, const std::string& option) {
  for (double v : values)
    if (!(v > 0) || !std::isfinite(v)) {
      std::ostringstream text;
      text << "--" << option << " " << v << ": every value must be a number over 0";
      throw boost::program_options::error(text.str());
    }
}

}  // namespace tla
