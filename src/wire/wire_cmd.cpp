// tla wire
#include <boost/program_options.hpp>
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <limits>
#include <map>

#include "commands.hpp"
#include "rc/moments.hpp"
#include "rc/spef.hpp"
#include "util/cli.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"
#include "wire/model.hpp"
#include "wire/netlist.hpp"
#include "wire/written.hpp"

namespace po = boost::program_options;
namespace fs = std::filesystem;

namespace tla::wire {

const std::vector<std::string> kWireColumns = {"tree",     "sink",     "m1_ps",    "m2_ps2", "r",      "model",
                                               "tau1_ps",  "tau2_ps",  "tau_p_ps", "tau_z_ps", "t50_ps", "t1090_ps",
                                               "root_iterations", "d2m_ps"};
const std::vector<std::string> kPiColumns = {"tree", "y1_ff", "y2_ff_ps", "y3_ff_ps2", "c_near_ff", "r_ohm", "c_far_ff"};

int cmd_wire(int argc, char** argv) {
  po::options_description o("tla wire");
  o.add_options()("help", "this text")("cases", po::value<std::string>()->default_value("tests/cases/rc"), "folder of NAME.spef")(
      "out", po::value<std::string>()->default_value("build/wire"), "folder for TREE.sp, wire.csv and pi.csv")(
      "check", "also compute each pi model's y1, y2 and y3 by MNA and require agreement within 1e-9 relative");
  const auto vm = parse_options(argc, argv, o,
                        "Writes each tree's two-moment wire model: the pi load on the driver pin and the transfer part to every "
                        "sink, with each sink's model, step figures and D2M in wire.csv. A sink with r = m2/m1^2 < 3/4 is refused "
                        "and listed. Exit 0: written (refusals listed); 1: the MNA check missed; 2: an input is missing or garbled.");
  const std::string cases = vm["cases"].as<std::string>(), out = vm["out"].as<std::string>();
  const auto trees = rc::read_spef_folder(cases);

  // Clear the earlier models, and those the playback left out
  fs::create_directories(out);
  for (const auto& e : fs::directory_iterator(out)) {
    const std::string name = e.path().filename().string(), aside = ".sp" + kLeftOutSuffix;
    const bool left_out = name.size() > aside.size() && name.substr(name.size() - aside.size()) == aside;
    if (e.path().extension() == ".sp" || e.path().extension() == ".csv" || left_out) fs::remove(e.path());
  }

  // Fit and write each tree
  std::vector<std::vector<std::string>> rows, pi_rows;
  std::map<std::string, int> kinds;
  std::vector<std::string> refused;
  double r_min = std::numeric_limits<double>::infinity(), r_max = 0, mna_worst = 0;
  int iterations_max = 0, mna_misses = 0;
  for (const auto& tree : trees) {
    const auto sinks = fit_tree(tree);
    const PiModel pi = pi_model(tree);
    write_file_atomic(out + "/" + tree.name + ".sp", wire_file(tree, pi, sinks, "written by tla wire from " + tree.name + ".spef"));
    pi_rows.push_back({tree.name, format_number(pi.y1_ff), format_number(pi.y2_ff_ps), format_number(pi.y3_ff_ps2),
                       format_number(pi.c_near_ff), format_number(pi.r_ohm), format_number(pi.c_far_ff)});
    for (const auto& s : sinks) {
      ++kinds[kind_name(s.kind)];
      r_min = std::min(r_min, s.r);
      r_max = std::max(r_max, s.r);
      const auto num = [](double v, bool keep) { return keep ? format_number(v) : std::string(); };
      std::vector<std::string> row{tree.name, s.sink, format_number(s.m1_ps), format_number(s.m2_ps2), format_number(s.r),
                                   kind_name(s.kind), num(s.tau1_ps, s.kind == Kind::two_poles || s.kind == Kind::one_pole),
                                   num(s.tau2_ps, s.kind == Kind::two_poles), num(s.tau_p_ps, s.kind == Kind::pole_zero),
                                   num(s.tau_z_ps, s.kind == Kind::pole_zero)};
      if (s.kind == Kind::refused) {
        refused.push_back(tree.name + "/" + s.sink);
        std::cout << "refused " << tree.name << "/" << s.sink << ": r = " << format_number(s.r) << " < 3/4, no two-moment model\n";
        row.insert(row.end(), {"", "", "", format_number(s.d2m_ps)});
      } else {
        const StepFigures f = step_figures(s);
        iterations_max = std::max(iterations_max, f.iterations);
        row.insert(row.end(), {format_number(f.t50_ps), format_number(f.t1090_ps()), std::to_string(f.iterations), format_number(s.d2m_ps)});
      }
      rows.push_back(row);
    }

    // Hold y1..y3 to MNA
    if (vm.count("check")) {
      const auto y = rc::admittance_moments(tree, 3);
      const double mine[3] = {pi.y1_ff, pi.y2_ff_ps, pi.y3_ff_ps2};
      for (int k = 1; k <= 3; ++k) {
        const double e = std::abs(y[k] - mine[k - 1]) / std::abs(y[k]);
        mna_worst = std::max(mna_worst, e);
        if (e > 1e-9) {
          ++mna_misses;
          std::cout << "miss mna " << tree.name << ": y" << k << " " << format_number(mine[k - 1]) << " against " << format_number(y[k]) << "\n";
        }
      }
    }
  }
  write_result_csv(out + "/wire.csv", kWireColumns, rows);
  write_result_csv(out + "/pi.csv", kPiColumns, pi_rows);

  // Report the run
  std::string counts;
  for (const char* k : {"two_poles", "one_pole", "pole_zero", "refused"}) counts += std::string(counts.empty() ? "" : ", ") + k + " " + std::to_string(kinds[k]);
  std::cout << "wire: " << trees.size() << " trees, " << rows.size() << " sinks (" << counts << "), r from " << format_number(r_min) << " to "
            << format_number(r_max) << ", at most " << iterations_max << " root-search iterations a sink; written to " << out << "\n";
  std::string listed;
  for (const auto& name : refused) listed += " " + name;
  std::cout << "refused sinks:" << (refused.empty() ? " none" : listed) << "\n";
  if (vm.count("check")) std::cout << "mna_relative_error_max = " << format_number(mna_worst) << "\n";
  return mna_misses ? 1 : 0;
}

}  // namespace tla::wire
