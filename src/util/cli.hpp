#pragma once
// Options of a tla subcommand: --help prints the usage and the options and exits.
#include <boost/program_options.hpp>
#include <cstdlib>
#include <iostream>
#include <string>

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

}  // namespace tla
