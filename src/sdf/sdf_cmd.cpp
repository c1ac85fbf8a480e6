// tla sdf, tla check sdf
#include <boost/program_options.hpp>
#include <iostream>
#include <map>

#include "commands.hpp"
#include "proof/proof.hpp"
#include "rc/spef.hpp"
#include "sdf/sdf.hpp"
#include "sdf/sdf_check.hpp"
#include "util/cli.hpp"
#include "util/csv.hpp"

namespace po = boost::program_options;

namespace tla::sdf {

namespace {

// Pass the driver on
rc::SpefDriver driver_of(const rc::Tree& t) { return {t.nodes[0].name, t.nodes[0].name.find(':') != std::string::npos}; }

}  // namespace

int cmd_sdf(int argc, char** argv) {
  po::options_description o("tla sdf");
  o.add_options()("help", "this text")("cases", po::value<std::string>()->default_value("tests/cases/rc"), "folder of NAME.spef")(
      "out", po::value<std::string>()->default_value("build/sdf"), "folder for NAME.sdf");
  const auto vm = parse_options(argc, argv, o, "Writes NAME.sdf for every tree: one INTERCONNECT from the driver to each sink, T_D for rise and fall.");

  // Write one file a tree
  const std::string out = vm["out"].as<std::string>();
  int files = 0, interconnects = 0;
  for (const auto& t : rc::read_spef_folder(vm["cases"].as<std::string>())) {
    write_file_atomic(out + "/" + t.name + ".sdf", write_sdf(t, driver_of(t)));
    ++files;
    interconnects += static_cast<int>(t.sinks().size());
  }
  std::cout << "tla sdf: " << files << " SDF files, " << interconnects << " INTERCONNECT entries, written to " << out << "\n";
  return 0;
}

int cmd_check_sdf(int argc, char** argv) {
  po::options_description o("tla check sdf");
  o.add_options()("help", "this text")("sdf", po::value<std::string>()->default_value("build/sdf"), "folder of NAME.sdf")(
      "log", po::value<std::string>()->default_value("build/sdf/read_sdf.log"), "OpenSTA's log of sta/read_sdf.tcl")(
      "measured", po::value<std::string>()->default_value("build/proof/measured.csv"), "ngspice's measurements")(
      "cases", po::value<std::string>()->default_value("tests/cases/rc"), "folder of NAME.spef and of the NAME.sp that were measured");
  const auto vm = parse_options(argc, argv, o,
                                "Every SDF value against the proof (>= t50, within 1% of m1) and OpenSTA's read_sdf log. Exit 0: all "
                                "hold; 1: a check missed; 2: an input is missing or garbled, or a sink is unmeasured.");

  // Read trees and their SDF
  const std::string cases = vm["cases"].as<std::string>();
  std::vector<SdfTreeExpect> trees;
  std::map<std::string, SdfFile> files;
  for (const auto& t : rc::read_spef_folder(cases)) {
    SdfTreeExpect e{t.name, sdf_pin(t.nodes[0].name), {}};
    for (int s : t.sinks()) e.sinks.push_back(sdf_pin(t.nodes[s].name));
    trees.push_back(e);
    files[t.name] = read_sdf_file(vm["sdf"].as<std::string>() + "/" + t.name + ".sdf");
  }

  // Read the proof and log
  const auto measured = proof::read_current_measurements(vm["measured"].as<std::string>(), cases);
  const std::string log = read_text_file(vm["log"].as<std::string>());

  // Check and print the figures
  auto r = check_sdf_values(trees, files, measured);
  check_read_sdf_log(log, trees, files, r);
  for (const auto& line : r.unchecked) std::cout << "unchecked " << line << "\n";
  for (const auto& line : r.misses) std::cout << line << "\n";
  for (const auto& line : r.notes) std::cout << "note: " << line << "\n";
  for (const auto& [name, value] : r.figures) std::cout << name << " = " << format_number(value) << "\n";
  if (r.failed_run()) return 2;
  return r.misses.empty() ? 0 : 1;
}

}  // namespace tla::sdf
