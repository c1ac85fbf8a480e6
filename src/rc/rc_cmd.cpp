// tla trees, tla spice, tla elmore
#include <boost/program_options.hpp>
#include <algorithm>
#include <cmath>
#include <iostream>

#include "commands.hpp"
#include "proof/proof.hpp"
#include "rc/cases.hpp"
#include "rc/elmore.hpp"
#include "rc/moments.hpp"
#include "rc/spef.hpp"
#include "rc/spice_rc.hpp"
#include "rc/verilog.hpp"
#include "util/cli.hpp"
#include "util/csv.hpp"

namespace po = boost::program_options;

namespace tla::rc {

namespace {

std::string verilog_for(const Tree& t) {
  return write_verilog(t.name, {t}, t.name + ": the ports of RC tree " + t.name + ", written by tla trees beside " + t.name + ".spef");
}

}  // namespace

int cmd_trees(int argc, char** argv) {
  po::options_description o("tla trees");
  o.add_options()("help", "this text")("seed", po::value<std::uint64_t>()->default_value(1), "seed of the random draws")(
      "out", po::value<std::string>()->default_value("tests/cases/rc"), "folder for NAME.spef, NAME.sp, NAME.v")(
      "setrc", po::value<std::string>()->default_value(default_setrc()), "the ASAP7 platform's set_layer_rc script");
  const auto vm = parse_options(argc, argv, o, "Writes the case set of RC trees, each as SPEF, SPICE and Verilog from one in-memory tree.");
  const auto layers = read_layer_rc(vm["setrc"].as<std::string>());
  const auto trees = make_cases(vm["seed"].as<std::uint64_t>(), layers);
  const std::string out = vm["out"].as<std::string>();
  const std::string origin = "written by tla trees --seed " + std::to_string(vm["seed"].as<std::uint64_t>()) +
                             " from the same in-memory tree as its .spef";

  // Write each tree three ways
  for (const auto& t : trees) {
    write_file_atomic(out + "/" + t.name + ".spef", write_spef(t, {}, "tla trees"));
    write_file_atomic(out + "/" + t.name + ".sp", write_spice(t, origin));
    write_file_atomic(out + "/" + t.name + ".v", verilog_for(t));
  }
  std::cout << "wrote " << trees.size() << " trees to " << out << "\n";
  return 0;
}

int cmd_spice(int argc, char** argv) {
  po::options_description o("tla spice");
  o.add_options()("help", "this text")("spef", po::value<std::string>()->required(), "a SPEF file")(
      "out", po::value<std::string>()->required(), "folder for NET.sp");
  const auto vm = parse_options(argc, argv, o, "Writes NET.sp for every net of a user's SPEF, through the SPEF reader.");
  for (const auto& t : read_spef_file(vm["spef"].as<std::string>()))
    write_file_atomic(vm["out"].as<std::string>() + "/" + t.name + ".sp",
                      write_spice(t, "written by tla spice through the SPEF reader (its proof does not test the reader)"));
  return 0;
}

int cmd_elmore(int argc, char** argv) {
  po::options_description o("tla elmore");
  o.add_options()("help", "this text")("cases", po::value<std::string>()->default_value("tests/cases/rc"), "folder of NAME.spef")(
      "out", po::value<std::string>()->default_value("build/elmore/elmore.csv"), "the table written")(
      "check", "also compute every moment by MNA and require agreement within 1e-9 relative");
  const auto vm = parse_options(argc, argv, o, "Elmore delay T_D, its intrinsic and extrinsic parts and the estimates, per sink.");

  // Tabulate sinks and check MNA
  std::vector<std::vector<std::string>> rows;
  int disagreements = 0;
  double worst = 0;
  for (const auto& t : read_spef_folder(vm["cases"].as<std::string>())) {
    const auto delays = elmore(t);
    for (const auto& d : delays)
      rows.push_back({t.name, d.sink, std::to_string(d.depth), std::to_string(d.branch_nodes), tree_family(t.name),
                      std::to_string(t.nodes.size()), format_number(d.td_ps), format_number(d.tint_ps),
                      format_number(d.text_ps), format_number(d.t50_est_ps), format_number(d.t1090_est_ps),
                      format_number(d.m2_ps2), format_number(t.c_total_ff())});
    if (vm.count("check")) {
      const auto mna = mna_moments(t);
      const auto sinks = t.sinks();
      for (size_t i = 0; i < delays.size(); ++i) {
        const auto& d = delays[i];
        const int k = sinks[i];
        const double e1 = std::abs(mna.m1_ps[k] - d.td_ps) / d.td_ps, e2 = std::abs(mna.m2_ps2[k] - d.m2_ps2) / d.m2_ps2;
        worst = std::max({worst, e1, e2});
        if (e1 > 1e-9 || e2 > 1e-9) {
          ++disagreements;
          std::cout << "miss mna " << t.name << "/" << d.sink << ": m1 " << d.td_ps << " vs " << mna.m1_ps[k] << " ps, m2 "
                    << d.m2_ps2 << " vs " << mna.m2_ps2[k] << " ps^2\n";
        }
      }
    }
  }

  write_result_csv(vm["out"].as<std::string>(), proof::kElmoreColumns, rows);
  std::cout << "sinks = " << rows.size() << "\n";
  if (vm.count("check")) std::cout << "mna_relative_error_max = " << worst << "\n";
  return disagreements ? 1 : 0;
}

}  // namespace tla::rc
