// Two runs of the study compared
#include "study/arrival_compare.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <vector>

#include "spice/runner.hpp"
#include "study/findings.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

namespace fs = std::filesystem;

namespace tla::study {

namespace {

std::vector<fs::path> folders_in(const fs::path& parent) {
  std::vector<fs::path> out;
  for (const auto& e : fs::directory_iterator(parent))
    if (e.is_directory()) out.push_back(e.path());
  std::sort(out.begin(), out.end());
  return out;
}

void add(std::map<std::string, double>& arrivals, const std::string& key, double value, const std::string& file) {
  if (!arrivals.emplace(key, value).second) throw InputError(file, 0, "repeated arrival " + key);
}

}  // namespace

std::map<std::string, double> read_arrivals(const std::string& folder, const std::set<std::string>& skip) {
  std::map<std::string, double> arrivals;

  // Read the findings
  const std::string findings = folder + "/findings.csv";
  const CsvTable t = read_result_csv(findings);
  if (t.rows.empty()) throw InputError(findings, 0, "no finding");
  for (size_t i = 0; i < t.rows.size(); ++i) {
    if (skip.count(t.cell(i, "predictor"))) continue;
    std::string key = "findings";
    for (const char* column : {"cell", "arc", "edge", "tree", "sink", "slew_ps", "predictor"}) key += " " + t.cell(i, column);
    for (const char* column : {"simulated_ps", "simulated_driver_ps"}) {
      const double value = t.number(i, column);
      // Take the port's driver at 0, because its ramp's own 50% is the reference.
      const bool port_driver = t.cell(i, "cell") == kPortCell && std::string(column) == "simulated_driver_ps";
      if (port_driver && value != 0) throw InputError(findings, t.lines[i], "the port's simulated_driver_ps is not 0");
      if (!port_driver && !(value > 0)) throw InputError(findings, t.lines[i], std::string(column) + " not positive");
      add(arrivals, key + " " + column, value, findings);
    }
  }

  // Read every run's arrivals
  size_t runs = 0;
  for (const auto& cell : folders_in(folder))
    for (const auto& tree : folders_in(cell)) {
      if (!fs::is_directory(tree / "p3")) continue;
      for (const auto& run : folders_in(tree / "p3")) {
        const std::string name = run.filename().string();
        if (name.find(".tmp.") != std::string::npos || name.find(".plan") != std::string::npos)
          throw InputError(run.string(), 0, "an unfinished run folder");
        if (!fs::exists(run / "figures.csv")) throw InputError(run.string(), 0, "a run folder without figures.csv");
        const std::string id = fs::relative(run, folder).string();
        size_t delays = 0;
        for (const auto& [figure, value] : spice::read_figures(run.string())) {
          if (figure.rfind("delay_", 0) != 0) continue;
          if (!(value > 0)) throw InputError(run.string() + "/figures.csv", 0, figure + " not positive");
          add(arrivals, "run " + id + " " + figure, value * 1e12, run.string());
          ++delays;
        }
        // Take one event a port run
        if (cell.filename() == kPortCell && delays < 1) throw InputError(run.string() + "/figures.csv", 0, "no arrival at a sink");
        if (cell.filename() != kPortCell && delays < 4)
          throw InputError(run.string() + "/figures.csv", 0, "fewer than two events at the driver and a sink");
        ++runs;
      }
    }
  if (runs == 0) throw InputError(folder, 0, "no ngspice run folder (CELL/TREE/p3/RUN)");
  return arrivals;
}

ArrivalChange compare_arrivals(const std::map<std::string, double>& reference, const std::map<std::string, double>& candidate,
                               double limit_ps) {
  for (const auto& [key, value] : reference)
    if (!candidate.count(key)) throw InputError("candidate", 0, "no arrival " + key);
  for (const auto& [key, value] : candidate)
    if (!reference.count(key)) throw InputError("candidate", 0, "an arrival the reference does not have: " + key);
  ArrivalChange c;
  for (const auto& [key, value] : reference) {
    const double other = candidate.at(key), change = std::abs(other - value);
    ++c.compared;
    if (change > limit_ps) ++c.over;
    if (c.where.empty() || change > c.largest_ps) {
      c.largest_ps = change;
      c.where = key;
      c.reference_ps = value;
      c.candidate_ps = other;
    }
  }
  return c;
}

}  // namespace tla::study
