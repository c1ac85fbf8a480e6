// OpenSTA logs
#pragma once
#include <map>
#include <string>
#include <vector>

namespace tla::logs {

struct StaTreeExpect {
  std::string name;
  double c_wire_ff = 0;
};

struct StaLogCheck {
  int trees_read = 0;
  int warnings = 0;
  std::vector<std::string> misses;
};

// Every tree of sta/read_views.tcl must be read with no warning and its driver annotated, with the tree's wire
// capacitance, which reads the SPEF a second time.
StaLogCheck check_read_views_log(const std::string& text, const std::vector<StaTreeExpect>& expected);

// Read the benchmark's read_spef time
double read_spef_seconds(const std::string& text, const std::string& file);

}  // namespace tla::logs
