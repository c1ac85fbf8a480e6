// Run folders and the worker pool
#include "spice/runner.hpp"

#include <sys/resource.h>
#include <unistd.h>

#include <atomic>
#include <cerrno>
#include <chrono>
#include <csignal>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <mutex>
#include <regex>
#include <set>
#include <sstream>
#include <thread>

#include "spice/run.hpp"
#include "util/digest.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"
#include "util/progress.hpp"
#include "util/text.hpp"

namespace fs = std::filesystem;

namespace tla::spice {

namespace {

std::string spec_digest(const RunSpec& spec) {
  std::string all = spec.deck + "\n--\n" + spec.spiceinit;
  for (const auto& path : spec.inputs) all += "\n--" + path + "\n" + read_text_file(path);
  return sha256_hex(all);
}

void write_figures(const std::string& path, const std::map<std::string, double>& figures) {
  std::vector<std::vector<std::string>> rows;
  for (const auto& [name, value] : figures) rows.push_back({name, format_number(value)});
  write_result_csv(path, {"figure", "value"}, rows);
}

}  // namespace

std::map<std::string, double> parse_figures(const std::string& log, const RunSpec& spec, long max_points) {
  std::map<std::string, double> out;
  std::vector<std::string> complaints;
  static const std::regex figure(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s.*)?$)");
  static const std::regex points(R"(^POINTS\s+(\S+)\s+(\S+)\s*$)");
  std::string line;
  std::string text = log;
  for (auto& c : text)
    if (c == '\r') c = '\n';
  std::istringstream in(text);
  bool stalled = false, error = false;
  while (std::getline(in, line)) {
    // Collect ngspice's complaints
    std::smatch m;
    if (line.find("Timestep too small") != std::string::npos || line.find("simulation(s) aborted") != std::string::npos) stalled = true;
    const bool error_line = line.rfind("Error", 0) == 0 || line.find("rror:") != std::string::npos;
    error = error || error_line;
    if (error_line || stalled) complaints.push_back(line);

    // Read points and figures
    if (std::regex_match(line, m, points)) {
      double n = 0, t = 0;
      if (!parse_number(m[1], n) || !parse_number(m[2], t)) throw RunError(spec.id + ": garbled line '" + line + "'");
      if (out.count("points")) throw RunError(spec.id + ": two POINTS lines");
      out["points"] = n;
      out["t_last"] = t;
      continue;
    }
    if (!std::regex_match(line, m, figure)) continue;
    // Match names in lower case, as ngspice prints them.
    std::string name;
    for (const auto& f : spec.figures)
      if (lower_case(f) == lower_case(m[1])) name = f;
    if (name.empty()) continue;
    double v = 0;
    if (!parse_number(m[2], v)) throw RunError(spec.id + ": figure " + name + " does not parse: '" + line + "'");
    if (out.count(name)) throw RunError(spec.id + ": figure " + name + " printed twice");
    out[name] = v;
  }

  // Refuse stopped or short runs
  std::string said;
  for (size_t i = 0; i < complaints.size() && i < 4; ++i) said += "\n  ngspice: " + complaints[i];
  if (stalled) throw RunError(spec.id + ": the transient stopped" + said);
  // Fail on an error line even where every figure parsed, because the figures may come from a deck ngspice changed.
  if (error) throw RunError(spec.id + ": ngspice printed an error" + said);
  if (!out.count("points")) throw RunError(spec.id + ": no POINTS line (the transient did not run)" + said);
  if (out["points"] > max_points)
    throw RunError(spec.id + ": " + format_number(out["points"]) + " time points, over the limit of " + std::to_string(max_points));
  // Allow 1e-5 short of tstop, because echo prints t_last to six significant digits.
  if (out["t_last"] * 1e12 < spec.tstop_ps * (1 - 1e-5))
    throw RunError(spec.id + ": the run ended at " + format_number(out["t_last"] * 1e12) + " ps, short of " + format_number(spec.tstop_ps) + said);
  for (const auto& f : spec.figures)
    if (!out.count(f)) throw RunError(spec.id + ": no figure " + f + " (a measure failed)" + said);
  return out;
}

double children_cpu_seconds() {
  rusage u{};
  getrusage(RUSAGE_CHILDREN, &u);
  return u.ru_utime.tv_sec + u.ru_stime.tv_sec + (u.ru_utime.tv_usec + u.ru_stime.tv_usec) / 1e6;
}

std::map<std::string, double> read_figures(const std::string& folder) {
  const CsvTable t = read_result_csv(folder + "/figures.csv");
  std::map<std::string, double> out;
  for (size_t i = 0; i < t.rows.size(); ++i) out[t.cell(i, "figure")] = t.number(i, "value");
  return out;
}

size_t remove_stale_temporaries(const std::string& folder) {
  static const std::regex temporary(R"(^.+\.tmp\.([0-9]{1,9})$)");
  size_t removed = 0;
  std::error_code error;
  if (!fs::is_directory(folder, error)) return 0;
  std::vector<fs::path> stale;
  for (const auto& entry : fs::directory_iterator(folder)) {
    const std::string name = entry.path().filename().string();
    std::smatch m;
    if (!entry.is_directory() || !std::regex_match(name, m, temporary)) continue;
    // Keep live processes' folders
    const pid_t pid = static_cast<pid_t>(std::stol(m[1]));
    if (pid == getpid() || (pid > 0 && (kill(pid, 0) == 0 || errno == EPERM))) continue;
    stale.push_back(entry.path());
  }
  for (const auto& path : stale) removed += fs::remove_all(path) > 0;
  return removed;
}

std::map<std::string, std::map<std::string, double>> run_all(const std::string& root, const std::vector<RunSpec>& specs,
                                                             const RunLimits& limits, const std::string& label,
                                                             RunCount* count) {
  fs::create_directories(root);

  // Remove what stopped runs left
  std::set<std::string> parents;
  for (const auto& spec : specs) parents.insert(fs::path(root + "/" + spec.id).parent_path().string());
  size_t removed = 0;
  for (const auto& parent : parents) removed += remove_stale_temporaries(parent);
  if (removed) std::cout << label << ": removed " << removed << " folders that stopped runs left\n";

  // Reuse unchanged finished folders
  std::map<std::string, std::map<std::string, double>> results;
  std::vector<const RunSpec*> todo;
  std::map<const RunSpec*, std::string> digest_of;
  size_t refused = 0;
  for (const auto& spec : specs) {
    const std::string folder = root + "/" + spec.id;
    const std::string d = spec_digest(spec);
    digest_of[&spec] = d;
    std::ifstream stamp(folder + "/inputs.digest");
    std::string old;
    if (stamp && std::getline(stamp, old) && old == d && fs::exists(folder + "/figures.csv")) {
      try {
        const auto figures = read_figures(folder);
        if (spec.check) spec.check(figures);
        results[spec.id] = figures;
        continue;
      } catch (const std::exception&) {
        ++refused;
      }
    }
    todo.push_back(&spec);
  }
  if (refused) std::cout << label << ": " << refused << " finished folders refused on reading, run again\n";
  if (count) {
    count->run += todo.size();
    count->reused += specs.size() - todo.size();
  }
  const int workers = resolve_workers(limits.workers);
  std::atomic<size_t> next{0};
  std::mutex lock;
  std::vector<std::string> failures;
  const auto start = std::chrono::steady_clock::now();

  // Write the plan
  if (limits.mode == RunMode::plan) {
    if (limits.jobs.empty()) throw InputError("plan", 0, "no job list named");
    std::ofstream jobs(limits.jobs, std::ios::app);
    if (!jobs) throw RunError("cannot write the job list " + limits.jobs);
    for (const RunSpec* spec : todo) {
      const std::string planned = fs::absolute(root + "/" + spec->id + ".plan").lexically_normal().string();
      fs::remove_all(planned);
      fs::create_directories(planned);
      write_file_atomic(planned + "/deck.sp", spec->deck);
      write_file_atomic(planned + "/.spiceinit", spec->spiceinit);
      std::string reads;
      for (const auto& path : spec->inputs) reads += path + "\n";
      write_file_atomic(planned + "/reads.txt", reads);
      write_file_atomic(planned + "/inputs.planned", digest_of.at(spec) + "\n");
      jobs << "cd '" << planned << "' && OMP_NUM_THREADS=1 ngspice -b -o ngspice.log deck.sp > console_ngspice.log 2>&1\n";
    }
    std::cout << label << ": " << todo.size() << " runs planned in " << limits.jobs << " (" << specs.size() - todo.size()
              << " finished earlier)\n";
    return results;
  }

  // Run the rest here
  Progress progress(label, todo.size(), "runs");
  const auto work = [&]() {
    while (true) {
      const size_t i = next++;
      if (i >= todo.size()) return;
      const RunSpec& spec = *todo[i];
      const std::string folder = root + "/" + spec.id;
      const bool collect = limits.mode == RunMode::collect;
      const std::string temp = collect ? folder + ".plan" : folder + ".tmp." + std::to_string(getpid());
      try {
        int exit_code = 0;
        // Collect or run it
        if (collect) {
          std::ifstream planned(temp + "/inputs.planned");
          std::string digest;
          if (!planned || !std::getline(planned, digest)) throw RunError(spec.id + ": not planned (run tla char --plan)");
          if (digest != digest_of.at(&spec)) throw RunError(spec.id + ": its deck or inputs changed since it was planned");
          if (!fs::exists(temp + "/ngspice.log")) throw RunError(spec.id + ": planned but not run (no ngspice.log)");
        } else {
          fs::remove_all(temp);
          fs::create_directories(temp);
          write_file_atomic(temp + "/deck.sp", spec.deck);
          write_file_atomic(temp + "/.spiceinit", spec.spiceinit);
          exit_code = run_ngspice(temp, "deck.sp", "ngspice.log").exit_code;
        }

        // Check figures, keep the folder
        const auto figures = parse_figures(read_text_file(temp + "/ngspice.log"), spec, limits.max_points);
        if (exit_code != 0) throw RunError(spec.id + ": ngspice exited with " + std::to_string(exit_code));
        if (spec.check) spec.check(figures);
        write_figures(temp + "/figures.csv", figures);
        write_file_atomic(temp + "/inputs.digest", digest_of.at(&spec) + "\n");
        fs::remove_all(folder);
        fs::rename(temp, folder);
        std::lock_guard<std::mutex> g(lock);
        results[spec.id] = figures;
      } catch (const RetryError& e) {
        std::lock_guard<std::mutex> g(lock);
        const std::string reason = std::string(e.what()) + " (run folder " + temp + ")";
        if (limits.retried) (*limits.retried)[spec.id] = reason;
        else failures.push_back(reason);
      } catch (const std::exception& e) {
        std::lock_guard<std::mutex> g(lock);
        failures.push_back(std::string(e.what()) + " (run folder " + temp + ")");
      }
      progress.step();
    }
  };

  // Start the pool
  if (!todo.empty()) std::cout << label << ": " << todo.size() << " runs on " << workers << " workers\n" << std::flush;
  std::vector<std::thread> pool;
  for (int w = 0; w < workers; ++w) pool.emplace_back(work);
  for (auto& t : pool) t.join();
  if (!todo.empty())
    std::cout << label << ": " << todo.size() << " runs on " << workers << " workers in "
              << std::chrono::duration_cast<std::chrono::milliseconds>(std::chrono::steady_clock::now() - start).count() / 1000.0
              << " s (" << specs.size() - todo.size() << " finished earlier)\n";

  // Report the failures together
  if (!failures.empty()) {
    std::string all = std::to_string(failures.size()) + " of " + std::to_string(todo.size()) + " runs failed:";
    for (const auto& f : failures) all += "\n" + f;
    throw RunError(all);
  }
  return results;
}

}  // namespace tla::spice
