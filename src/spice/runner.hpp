// Run folders and the worker pool
#pragma once
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace tla::spice {

// One folder a run and one worker a folder. A folder is written under a temporary name and renamed once its
// figures parse, so it is whole or absent, and a rerun skips a folder whose deck, .spiceinit and input files are
// unchanged.
struct RunSpec {
  std::string id;
  std::string deck;
  std::string spiceinit;
  std::vector<std::string> inputs;
  std::vector<std::string> figures;
  double tstop_ps = 0;
  // The caller's check throws to refuse the figures (an output that did not settle). A refused run is a
  // failure, and its folder is never stored as finished.
  std::function<void(const std::map<std::string, double>&)> check;
};

// A plan writes the run folders and a job list of one ngspice command a line, for GNU parallel or a job array
// on other hosts, and collect reads the planned folders once they have run.
enum class RunMode { local, plan, collect };

struct RunLimits {
  long max_points = 20000;
  int workers = 0;
  RunMode mode = RunMode::local;
  std::string jobs;
  // Where given, a run whose check threw a RetryError is no failure: its id and the reason go here, and it is left
  // out of the result and never stored as finished.
  std::map<std::string, std::string>* retried = nullptr;
};

// Besides a missing or garbled figure, an error line of ngspice's, "Timestep too small", a run short of tstop
// or over max_points is a RunError that carries ngspice's own error lines.
std::map<std::string, double> parse_figures(const std::string& log, const RunSpec& spec, long max_points);

struct RunCount {
  size_t run = 0, reused = 0;
};

// Failed runs are reported together as one RunError after the rest have run. A planned run is left out of
// the result.
std::map<std::string, std::map<std::string, double>> run_all(const std::string& root, const std::vector<RunSpec>& specs,
                                                             const RunLimits& limits, const std::string& label,
                                                             RunCount* count = nullptr);

// Sum the waited children's CPU
double children_cpu_seconds();

std::map<std::string, double> read_figures(const std::string& folder);

// Remove stopped runs' temporaries
size_t remove_stale_temporaries(const std::string& folder);

}  // namespace tla::spice
