// ngspice runs as processes
#pragma once
#include <string>
#include <vector>

namespace tla::spice {

struct RunResult {
  int exit_code = -1;
  std::string log_path;
};

// Take $TLA_NGSPICE or ngspice
std::string ngspice_program();

// Find ngspice before any file is touched, so that a run that cannot start leaves its folder as it was.
std::string resolve_ngspice();

// ngspice runs in batch mode in folder with OMP_NUM_THREADS=1 and writes its output and its own messages, in
// order, to folder/log_name. What it prints before that goes to folder/console_<log_name>.
RunResult run_ngspice(const std::string& folder, const std::string& deck, const std::string& log_name);

std::string ngspice_version();

// Run a command through /bin/sh
int run_shell(const std::string& command, const std::string& folder, const std::string& log_path);

}  // namespace tla::spice
