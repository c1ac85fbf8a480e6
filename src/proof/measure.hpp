#pragma once
// Parsing what the proof session printed (decks/rc_stage.sp's STAGE and PART lines) into one row a sink.
// Every requested sink gets a row; anything short of a whole, settled, measured run leaves it unmeasured
// with the reason, never a default.
#include <map>
#include <string>
#include <vector>

#include "proof/proof.hpp"
#include "proof/step.hpp"

namespace tla::proof {

struct TreeRequest {
  std::string tree;
  std::vector<std::string> sinks;
  double t_r_ps = 0;
  std::vector<Stage> stages;  // the last ends at tstop; a run that stopped short of a stage's end is cut off
};

// Lines: "BEGIN TREE", per stage "STAGE TREE K N T_FIRST_PS T_LAST_PS" and per sink "PART TREE K SINK INTEG
// T10 T50 T90 E_FIRST E_LAST" (the word failed for a failed value), "END TREE". Per sink, m1 is the sum
// over the stages of the integral of 1 - v/V, each stage's first step included by the trapezoid rule, less
// t_r/2; t10, t50 and t90 come from the first stage whose run (or first step) crosses them, t50 counted
// from the input's 50% at t_r/2. A tree without END, with an ngspice error or warning, a failed tran, a
// stage that ended before its end, over cap_points in all, or a sink not settled at tstop (|1 - v/V| >
// 1e-6) is unmeasured, with ngspice's own first message where it printed one. A garbled line of ours fails.
std::vector<MeasuredRow> parse_proof_output(const std::string& text, const std::string& file,
                                            const std::vector<TreeRequest>& requested, long cap_points);

// ngspice's messages (errors, warnings, lines ignored, a time step too small) between BEGIN TREE and its
// END, less the lines of measures that found no crossing in a stage.
std::vector<std::string> ngspice_messages(const std::string& text, const std::string& tree);

}  // namespace tla::proof
