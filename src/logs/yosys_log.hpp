// Yosys logs
#pragma once
#include <string>
#include <vector>

namespace tla::logs {

struct YosysLogCheck {
  int libraries_read = 0;
  int warnings = 0;
  std::vector<std::string> misses;
};

// Each library of read_liberty -lib must import a cell, with no warning and the script run to its end.
YosysLogCheck check_yosys_read_log(const std::string& text, const std::vector<std::string>& libraries);

}  // namespace tla::logs
