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

// The executable file that ngspice_program() names, found before any file is touched; a RunError if there
// is none, so a run that cannot start leaves the run folder as it was.
std::string resolve_ngspice();

// ngspice -b -o log_name DECK in folder, OMP_NUM_THREADS=1: ngspice writes its output and its own messages,
// in order, to folder/log_name; what it prints before that goes to folder/console_<log_name>. A program
// that cannot start is a RunError.
RunResult run_ngspice(const std::string& folder, const std::string& deck, const std::string& log_name);

// The version line of ngspice ("ngspice-45"), for reports; a RunError if ngspice cannot run.
std::string ngspice_version();

// Runs a command line through /bin/sh, output to log; returns the exit code.
int run_shell(const std::string& command, const std::string& folder, const std::string& log_path);

}  // namespace tla::spice
