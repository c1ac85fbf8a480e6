// tla check sta, yosys and liberty
#include <boost/program_options.hpp>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "commands.hpp"
#include "liberty/reader.hpp"
#include "logs/sta_log.hpp"
#include "logs/yosys_log.hpp"
#include "rc/spef.hpp"
#include "util/cli.hpp"
#include "util/error.hpp"

namespace po = boost::program_options;

namespace tla::logs {

namespace {

std::string read_log(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, "cannot open the log");
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

}  // namespace

int cmd_check_sta(int argc, char** argv) {
  po::options_description o("tla check sta");
  o.add_options()("help", "this text")("log", po::value<std::string>()->required(), "OpenSTA's log of sta/read_views.tcl")(
      "cases", po::value<std::string>()->default_value("tests/cases/rc"), "folder of the SPEF files it read");
  const auto vm = parse_options(argc, argv, o, "OpenSTA read every tree with no warning, annotated, with the tree's wire capacitance.");

  // Check every tree's report
  const std::string text = read_log(vm["log"].as<std::string>());
  std::vector<StaTreeExpect> expected;
  for (const auto& t : rc::read_spef_folder(vm["cases"].as<std::string>())) expected.push_back({t.name, t.c_wire_total_ff()});
  const auto r = check_read_views_log(text, expected);
  for (const auto& m : r.misses) std::cout << m << "\n";
  std::cout << "sta_trees_read = " << r.trees_read << " of " << expected.size() << "\nsta_warnings = " << r.warnings << "\n";
  return r.misses.empty() ? 0 : 1;
}

int cmd_check_yosys(int argc, char** argv) {
  po::options_description o("tla check yosys");
  o.add_options()("help", "this text")("log", po::value<std::string>()->required(), "Yosys's log of read_liberty -lib")(
      "lib", po::value<std::vector<std::string>>()->multitoken(), "the libraries it read, as the script named them");
  const auto vm = parse_options(argc, argv, o, "Yosys read every written library with no warning.", "lib");

  // Check every library's read
  const std::string text = read_log(vm["log"].as<std::string>());
  const auto libs = vm.count("lib") ? vm["lib"].as<std::vector<std::string>>() : std::vector<std::string>{};
  const auto r = check_yosys_read_log(text, libs);
  for (const auto& m : r.misses) std::cout << m << "\n";
  std::cout << "yosys_libraries_read = " << r.libraries_read << " of " << libs.size() << "\nyosys_warnings = " << r.warnings << "\n";
  return r.misses.empty() ? 0 : 1;
}

int cmd_check_liberty(int argc, char** argv) {
  po::options_description o("tla check liberty");
  o.add_options()("help", "this text")("lib", po::value<std::vector<std::string>>()->multitoken(), "the libraries");
  const auto vm = parse_options(argc, argv, o, "Reads every library with tla's own Liberty reader, before an OpenSTA or Yosys session takes it.",
                                "lib");

  // Read each library whole
  if (!vm.count("lib")) throw po::error("tla check liberty: name the libraries to read");
  const auto libs = vm["lib"].as<std::vector<std::string>>();
  for (const auto& path : libs) liberty::read_library_file(path);
  std::cout << "liberty_libraries_read = " << libs.size() << "\n";
  return 0;
}

}  // namespace tla::logs
