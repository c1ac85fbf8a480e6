// Command-line helpers
#pragma once
#include <boost/program_options.hpp>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace tla {

// Parse options and usage
inline boost::program_options::variables_map parse_options(int argc, char** argv,
                                                           const boost::program_options::options_description& opts,
                                                           const std::string& usage,
                                                           const std::string& positional = "") {
  namespace po = boost::program_options;
  po::positional_options_description names;
  if (!positional.empty()) names.add(positional.c_str(), -1);
  po::variables_map vm;
  po::store(po::command_line_parser(argc, argv).options(opts).positional(names).run(), vm);
  if (vm.count("help")) {
    std::cout << usage << "\n" << opts;
    std::exit(0);
  }
  po::notify(vm);
  return vm;
}

// Parse the options alone
inline boost::program_options::variables_map parse_options(int argc, char** argv,
                                                           const boost::program_options::options_description& opts) {
  namespace po = boost::program_options;
  po::variables_map vm;
  po::store(po::command_line_parser(argc, argv).options(opts).run(), vm);
  if (vm.count("help")) {
    std::cout << opts;
    std::exit(0);
  }
  po::notify(vm);
  return vm;
}

// Refuse values not over 0
inline void require_positive(const std::vector<double>& values, const std::string& option) {
  for (double v : values)
    if (!(v > 0) || !std::isfinite(v)) {
      std::ostringstream text;
      text << "--" << option << " " << v << ": every value must be a number over 0";
      throw boost::program_options::error(text.str());
    }
}

// Read a variable or default
inline std::string env_or(const char* name, const std::string& fallback) {
  const char* v = std::getenv(name);
  return v && *v ? v : fallback;
}

inline std::string absolute_path(const std::string& path) { return std::filesystem::absolute(path).lexically_normal().string(); }

// Quote a word for /bin/sh
inline std::string shell_word(const std::string& word) {
  std::string out = "'";
  for (const char c : word) out += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return out + "'";
}

}  // namespace tla
