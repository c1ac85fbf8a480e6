#pragma once
// Yosys's log of read_liberty -lib over the written libraries
#include <string>
#include <vector>

namespace tla::logs {

struct YosysLogCheck {
  int libraries_read = 0;
  int warnings = 0;
  std::vector<std::string> misses;
};

// Every library must be read ("Executing Liberty frontend: PATH", then at least one cell imported), with no
// warning or error anywhere and the script run to its end.
YosysLogCheck check_yosys_read_log(const std::string& text, const std::vector<std::string>& libraries);

}  // namespace tla::logs
