#pragma once
// OpenSTA logs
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

// The own check on OpenSTA's log of sta/read_views.tcl: no warning or error, every tree read, its driver
// annotated, and the wire capacitance OpenSTA holds equal to the tree's (a second reading of the SPEF).
StaLogCheck check_read_views_log(const std::string& text, const std::vector<StaTreeExpect>& expected);

// The seconds of OpenSTA's read_spef in its log of sta/bench_read.tcl. A Warning or Error line, an
// unannotated driver, a missing or garbled figure and a log cut short are refused with the log's line.
double read_spef_seconds(const std::string& text, const std::string& file);

}  // namespace tla::logs
