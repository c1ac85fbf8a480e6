#pragma once
// The own check on OpenSTA's log of sta/read_views.tcl: no warning or error, every tree read, its driver
// annotated, and the wire capacitance OpenSTA holds equal to the tree's (a second reading of the SPEF).
#include <map>
#include <string>
#include <vector>

namespace tla::audit {

struct StaTreeExpect {
  std::string name;
  double c_wire_ff = 0;
};

struct StaLogCheck {
  int trees_read = 0;
  int warnings = 0;
  std::vector<std::string> misses;
};

StaLogCheck check_read_views_log(const std::string& text, const std::vector<StaTreeExpect>& expected);

}  // namespace tla::audit
