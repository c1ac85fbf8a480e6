#pragma once
// Run folders for ngspice: one folder a run, one worker a folder, workers = cores. A folder is written under a
// temporary name and renamed once its figures parse, so it is whole or absent; a rerun skips a folder whose
// inputs (deck, .spiceinit and the files it names) are unchanged.
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace tla::spice {

struct RunSpec {
  std::string id;                   // folder name
  std::string deck;                 // deck text
  std::string spiceinit;            // .spiceinit text
  std::vector<std::string> inputs;  // files the deck reads; their contents are part of the digest
  std::vector<std::string> figures; // names the run must print
  double tstop_ps = 0;              // the run must reach it
  // The caller's own check of the figures (an output that did not settle): it throws to refuse them. A refused
  // run is a failure and its folder is never stored as finished.
  std::function<void(const std::map<std::string, double>&)> check;
};

// How the runs are made: here by a pool of workers; planned as run folders and a job list (one ngspice command a
// line, for GNU parallel or a job array on other hosts); or collected from planned folders that have run.
enum class RunMode { local, plan, collect };

struct RunLimits {
  long max_points = 20000;  // time points a run may take
  int workers = 0;          // 0: the cores of the machine
  RunMode mode = RunMode::local;
  std::string jobs;         // plan: the job list, appended to
};

// ngspice's printed figures: "name = value" lines for the names wanted, and "POINTS n t_last". A missing or
// repeated figure, a line that starts like a figure but does not parse, an error line of ngspice's, "Timestep too
// small", a run short of tstop or over max_points is a RunError that carries ngspice's own error lines.
std::map<std::string, double> parse_figures(const std::string& log, const RunSpec& spec, long max_points);

struct RunCount {
  size_t run = 0, reused = 0;
};

// Runs every spec under root and returns each run's figures by id; a finished folder whose inputs are unchanged
// and whose figures pass the spec's check is read, not run again. Failed runs are reported together as one
// RunError after the rest have run. In plan mode the unfinished runs are written to ROOT/ID.plan and the job list
// and left out of the result; in collect mode each must have a planned folder with ngspice's log and unchanged
// inputs. Temporary folders (ID.tmp.PID) that a stopped run left behind are removed first, unless their process
// still runs.
std::map<std::string, std::map<std::string, double>> run_all(const std::string& root, const std::vector<RunSpec>& specs,
                                                             const RunLimits& limits, const std::string& label,
                                                             RunCount* count = nullptr);

// CPU seconds of every child process this one has waited for (the ngspice runs).
double children_cpu_seconds();

// Reads a finished folder's figures; a missing or garbled file is an InputError.
std::map<std::string, double> read_figures(const std::string& folder);

// Removes the folders NAME.tmp.PID in folder whose process no longer runs; returns how many.
size_t remove_stale_temporaries(const std::string& folder);

}  // namespace tla::spice
