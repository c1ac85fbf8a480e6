#pragma once
// Runs ngspice in batch mode as a process, one thread a run, in its own run folder.
#include <string>
#include <vector>

namespace tla::spice {

struct RunResult {
  int exit_code = -1;
  std::string log_path;
};

// The ngspice to run: $TLA_NGSPICE if set, else ngspice on PATH.
std::string ngspice_program();

// ngspice -b DECK in folder, stdout and stderr to folder/log_name; OMP_NUM_THREADS=1. A program that
// cannot start is a RunError.
RunResult run_ngspice(const std::string& folder, const std::string& deck, const std::string& log_name);

// The version line of ngspice ("ngspice-45"), for reports; a RunError if ngspice cannot run.
std::string ngspice_version();

// Runs a command line through /bin/sh, output to log; returns the exit code.
int run_shell(const std::string& command, const std::string& folder, const std::string& log_path);

}  // namespace tla::spice
