// Measurements of the proof session
#pragma once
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
  std::vector<Stage> stages;
};

// decks/rc_stage.sp prints "STAGE TREE K N T_FIRST_PS T_LAST_PS" a stage and "PART TREE K SINK INTEG TINTEG T10
// T50 T90 E_FIRST E_LAST" a sink, between "BEGIN TREE" and "END TREE". A sink's m1 sums each stage's integral of
// 1 - v/V, its first step by the trapezoid rule, less t_r/2. Its m2 sums each stage's integral of t(1 - v/V) on
// the stage's own clock plus the stage's start time times its integral of 1 - v/V, less m1 t_r/2 + t_r^2/6 for
// the ramp. Every requested sink gets a row, and anything short of a whole, settled run leaves it unmeasured with
// the reason, never a default.
std::vector<MeasuredRow> parse_proof_output(const std::string& text, const std::string& file,
                                            const std::vector<TreeRequest>& requested, long cap_points);

// Leave out crossing misses
std::vector<std::string> ngspice_messages(const std::string& text, const std::string& tree);

}  // namespace tla::proof
