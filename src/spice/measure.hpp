#pragma once
// Parsing what the proof session printed (decks/rc_step.sp's echo lines). Every requested sink gets a row;
// anything short of a whole, settled, measured run leaves it unmeasured with the reason, never a default.
#include <map>
#include <string>
#include <vector>

#include "spice/proof.hpp"

namespace tla::spice {

struct TreeRequest {
  std::string tree;
  std::vector<std::string> sinks;
  double tstop_ps = 0;  // the run's end: a run that stopped short of it is cut off
};

// Lines: "POINTS TREE N|failed T_LAST_PS|failed", "RESULT TREE SINK M1 T50 T10 T90 E_END" (ps, or the word
// failed), "END TREE". A tree without END, a failed tran, a run that ended before tstop, one over
// cap_points or a sink not settled at tstop (|1 - v/V| > 1e-6) is unmeasured. A garbled line of ours fails.
std::vector<MeasuredRow> parse_proof_output(const std::string& text, const std::string& file,
                                            const std::vector<TreeRequest>& requested, long cap_points);

}  // namespace tla::spice
