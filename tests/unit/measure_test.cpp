// Tests of the proof's measurements
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>

#include "proof/measure.hpp"
#include "util/error.hpp"

using namespace tla;

namespace {

const proof::TreeRequest kOne{"t1", {"s1", "s2"}, 0.5, {{0, 100}}};

std::string one_stage(const std::string& points = "500", const std::string& t_last = "100", const std::string& e_end = "4.3E-14",
                      bool end = true) {
  return "BEGIN t1\nSTAGE t1 1 " + points + " 0 " + t_last + "\n" + "PART t1 1 s1 2.0 0.1 1.25 3.0 1 " + e_end + "\n" +
         "PART t1 1 s2 3.0 0.1 failed 4.0 1 0\n" + (end ? "END t1\n" : "") + "DONE\n";
}

// Two stages, 0 to 10 ps and 10 to 1000 ps: s1 crosses 10% and 50% in stage 1 and 90% in stage 2; s2 crosses
// 50% inside stage 2's first step (0 to 0.01 ps of its clock), between 1 - v/V = 0.6 and 0.4.
const proof::TreeRequest kTwo{"t2", {"s1", "s2"}, 0.02, {{0, 10}, {10, 1000}}};
std::string two_stages(const std::string& s2_stage2 = "PART t2 2 s2 50 failed failed 30 0.4 0") {
  return "BEGIN t2\nSTAGE t2 1 300 0 10\nPART t2 1 s1 4.0 1.0 2.0 failed 1 0.2\nPART t2 1 s2 8.0 1.5 failed failed 1 0.6\n"
         "STAGE t2 2 400 0.01 990\nPART t2 2 s1 3.0 failed failed 5.0 0.19 0\n" +
         s2_stage2 + "\nEND t2\nDONE\n";
}

}  // namespace

TEST(ProofOutput, ReadsOneStage) {
  const auto rows = proof::parse_proof_output(one_stage(), "out.log", {kOne}, 1000);
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].status, "ok");
  EXPECT_DOUBLE_EQ(rows[0].m1_ps, 2.0 - 0.25);  // less t_r/2
  EXPECT_DOUBLE_EQ(rows[0].t50_ps, 1.25 - 0.25);  // from the input's 50% at t_r/2
  EXPECT_DOUBLE_EQ(rows[0].t10_ps, 0.1);
  EXPECT_DOUBLE_EQ(rows[0].t90_ps, 3.0);
  EXPECT_EQ(rows[0].points, 500);
  EXPECT_EQ(rows[0].stages, 1);
  EXPECT_DOUBLE_EQ(rows[0].t_r_ps, 0.5);
  EXPECT_EQ(rows[1].status, "failed t50");
  EXPECT_EQ(rows[1].m1_ps, 0);  // never a default value for a failed sink
}

TEST(ProofOutput, SumsStagesAndFindsCrossingsWhereTheyFall) {
  const auto rows = proof::parse_proof_output(two_stages(), "out.log", {kTwo}, 1000);
  ASSERT_EQ(rows.size(), 2u);
  ASSERT_EQ(rows[0].status, "ok");
  // Stage 2's first step, 0.01 ps from 1 - v/V = 0.2 to 0.19, by the trapezoid rule.
  EXPECT_NEAR(rows[0].m1_ps, 4.0 + (0.2 + 0.19) / 2 * 0.01 + 3.0 - 0.01, 1e-12);
  EXPECT_NEAR(rows[0].t50_ps, 2.0 - 0.01, 1e-12);
  EXPECT_NEAR(rows[0].t90_ps, 10 + 5.0, 1e-12);
  EXPECT_EQ(rows[0].points, 700);
  ASSERT_EQ(rows[1].status, "ok");
  EXPECT_NEAR(rows[1].t50_ps, 10 + 0.01 * (0.6 - 0.5) / (0.6 - 0.4) - 0.01, 1e-12);
  EXPECT_NEAR(rows[1].t90_ps, 10 + 30.0, 1e-12);
}

// 10% and 90% inside stage 2's first step as 50% is above: s2 ends stage 1 at 1 - v/V = 0.95 and stage 2's first
// step takes it to 0.05, so t10, t50 and t90 all fall by interpolation inside those 0.01 ps.
TEST(ProofOutput, TenAndNinetyPercentInAStagesFirstStep) {
  const std::string text =
      "BEGIN t2\nSTAGE t2 1 300 0 10\nPART t2 1 s1 4.0 1.0 2.0 failed 1 0.2\nPART t2 1 s2 9.9 failed failed failed 1 0.95\n"
      "STAGE t2 2 400 0.01 990\nPART t2 2 s1 3.0 failed failed 5.0 0.19 0\nPART t2 2 s2 0.5 failed failed failed 0.05 0\nEND t2\nDONE\n";
  const auto rows = proof::parse_proof_output(text, "out.log", {kTwo}, 1000);
  ASSERT_EQ(rows[1].status, "ok");
  EXPECT_NEAR(rows[1].t10_ps, 10 + 0.01 * (0.95 - 0.9) / (0.95 - 0.05), 1e-12);
  EXPECT_NEAR(rows[1].t50_ps, 10 + 0.01 * (0.95 - 0.5) / (0.95 - 0.05) - 0.01, 1e-12);
  EXPECT_NEAR(rows[1].t90_ps, 10 + 0.01 * (0.95 - 0.1) / (0.95 - 0.05), 1e-12);

  // The step that ends just above 10% leaves t90 unfound
  std::string short_of = text;
  short_of.replace(short_of.find("0.5 failed failed failed 0.05 0"), 31, "0.5 failed failed failed 0.11 0");
  EXPECT_EQ(proof::parse_proof_output(short_of, "out.log", {kTwo}, 1000)[1].status, "failed t90");
}

// A sink whose integral, first or last value failed is unmeasured, never read as 0.
TEST(ProofOutput, AFailedIntegralOrEndValueIsUnmeasured) {
  const auto status = [](const std::string& values) {
    const std::string text = "BEGIN t1\nSTAGE t1 1 500 0 100\nPART t1 1 s1 " + values + "\nPART t1 1 s2 3.0 0.1 1.5 4.0 1 0\nEND t1\nDONE\n";
    return proof::parse_proof_output(text, "o", {kOne}, 1000)[0].status;
  };
  EXPECT_EQ(status("2.0 0.1 1.25 3.0 1 0"), "ok");
  EXPECT_EQ(status("failed 0.1 1.25 3.0 1 0"), "failed integral in stage 1 of 1");
  EXPECT_EQ(status("2.0 0.1 1.25 3.0 failed 0"), "failed first value in stage 1 of 1");
  EXPECT_EQ(status("2.0 0.1 1.25 3.0 1 failed"), "failed last value in stage 1 of 1");
}

TEST(ProofOutput, AStageWithoutItsPartIsUnmeasured) {
  const auto rows = proof::parse_proof_output(two_stages("STAGE t2 3 1 0 1"), "o", {kTwo}, 1000);
  EXPECT_EQ(rows[1].status, "no PART line in stage 2 of 2");
  const std::string no_stage = "BEGIN t2\nSTAGE t2 1 300 0 10\nPART t2 1 s1 4.0 1.0 2.0 3.0 1 0\nEND t2\n";
  EXPECT_EQ(proof::parse_proof_output(no_stage, "o", {kTwo}, 1000)[0].status, "no STAGE line for stage 2 of 2");
}

TEST(ProofOutput, TreeOverTheCapIsUnmeasured) {
  EXPECT_EQ(proof::parse_proof_output(one_stage(), "o", {kOne}, 499)[0].status, "over_cap 500 points");
  EXPECT_EQ(proof::parse_proof_output(one_stage(), "o", {kOne}, 500)[0].status, "ok");
  EXPECT_EQ(proof::parse_proof_output(two_stages(), "o", {kTwo}, 699)[0].status, "over_cap 700 points");
  EXPECT_EQ(proof::parse_proof_output(two_stages(), "o", {kTwo}, 700)[0].status, "ok");
}

TEST(ProofOutput, CutOffShortAndFailedRunsAreUnmeasured) {
  EXPECT_EQ(proof::parse_proof_output(one_stage("500", "100", "0", false), "o", {kOne}, 1000)[0].status, "cut off (no END line)");
  EXPECT_NE(proof::parse_proof_output(one_stage("500", "99.99"), "o", {kOne}, 1000)[0].status, "ok");
  EXPECT_EQ(proof::parse_proof_output(one_stage("500", "99.9995"), "o", {kOne}, 1000)[0].status, "ok");  // printed to 6 digits
  // Exactly at the bound of 1e-5 short the stage counts as whole, just under it not
  char at_bound[40];
  std::snprintf(at_bound, sizeof at_bound, "%.17g", 100 * (1 - 1e-5));
  EXPECT_EQ(proof::parse_proof_output(one_stage("500", at_bound), "o", {kOne}, 1000)[0].status, "ok") << at_bound;
  EXPECT_NE(proof::parse_proof_output(one_stage("500", "99.9989"), "o", {kOne}, 1000)[0].status, "ok");
  EXPECT_EQ(proof::parse_proof_output(one_stage("failed", "failed"), "o", {kOne}, 1000)[0].status, "tran failed in stage 1 of 1");
  EXPECT_EQ(proof::parse_proof_output("", "o", {kOne}, 1000)[1].status, "no run (the session ended before this tree)");
}

TEST(ProofOutput, UnsettledSinkIsUnmeasured) {
  EXPECT_EQ(proof::parse_proof_output(one_stage("500", "100", "1.1e-6"), "o", {kOne}, 1000)[0].status.rfind("not settled", 0), 0u);
  EXPECT_EQ(proof::parse_proof_output(one_stage("500", "100", "-1.1e-6"), "o", {kOne}, 1000)[0].status.rfind("not settled", 0), 0u);
  EXPECT_EQ(proof::parse_proof_output(one_stage("500", "100", "1e-6"), "o", {kOne}, 1000)[0].status, "ok");
}

TEST(ProofOutput, NgspiceMessagesOfTheTreeAreItsFailure) {
  const std::string text =
      "BEGIN t0\nEND t0\nBEGIN t1\n\nWarning: 'r4 n3 s1' is not a valid resistor instance line, ignored!\n\n"
      "Warning: singular matrix:  check node s1\n" +
      one_stage().substr(9);
  const auto rows = proof::parse_proof_output(text, "run/ngspice.log", {kOne}, 1000);
  EXPECT_EQ(rows[0].status,
            "ngspice: Warning: 'r4 n3 s1' is not a valid resistor instance line, ignored! (and 1 more lines in run/ngspice.log)");
  EXPECT_EQ(rows[1].status, rows[0].status);
  const std::string stopped = "BEGIN t1\n Reference value :  0.00000e+00doAnalyses: TRAN:  Timestep too small; time = 1e-20\n";
  EXPECT_EQ(proof::parse_proof_output(stopped, "o", {kOne}, 1000)[0].status,
            "ngspice: Reference value :  0.00000e+00doAnalyses: TRAN:  Timestep too small; time = 1e-20");
}

TEST(ProofOutput, AMeasureThatFoundNoCrossingInAStageIsNoMessage) {
  const std::string noise =
      "Error: measure  t50_s1  when(WHEN) : out of interval\n meas tran t50_s1 when v(s1)=3.500000e-01 rise=1 failed!\n"
      "Warning from checkvalid: vector t50_s1 is not available or has zero length.\n";
  EXPECT_TRUE(proof::ngspice_messages("BEGIN t1\n" + noise + "END t1\n", "t1").empty());
  EXPECT_EQ(proof::parse_proof_output("BEGIN t1\n" + noise + one_stage().substr(9), "o", {kOne}, 1000)[0].status, "ok");
  // Node listings and measure results carry names, which may be any word.
  EXPECT_TRUE(proof::ngspice_messages("BEGIN t1\nerror_ignored                  0\nt50_error_ignored  =  1e-12\nEND t1\n", "t1").empty());
  // Outside the tree's BEGIN ... END a message is not the tree's.
  EXPECT_TRUE(proof::ngspice_messages("Warning: x ignored\nBEGIN t1\nEND t1\nWarning: y ignored\n", "t1").empty());
}

TEST(ProofOutput, GarbledLinesFail) {
  EXPECT_THROW(proof::parse_proof_output("STAGE t1 1 500 0\n", "o", {kOne}, 10), InputError);
  EXPECT_THROW(proof::parse_proof_output("STAGE t1 x 500 0 1\n", "o", {kOne}, 10), InputError);
  EXPECT_THROW(proof::parse_proof_output("STAGE t1 0 500 0 1\n", "o", {kOne}, 10), InputError);
  EXPECT_THROW(proof::parse_proof_output("PART t1 1 s1 1.5 1.0x 0.1 3.0 1 0\n", "o", {kOne}, 10), InputError);
  // Each of the six values, the integral first and the last value last; a STAGE line's three
  const std::vector<std::string> part = {"1.5", "1.0", "0.1", "3.0", "1", "0"};
  for (size_t k = 0; k < part.size(); ++k) {
    std::string line = "PART t1 1 s1";
    for (size_t q = 0; q < part.size(); ++q) line += " " + (q == k ? part[q] + "x" : part[q]);
    try {
      proof::parse_proof_output(line + "\n", "o", {kOne}, 10);
      ADD_FAILURE() << line;
    } catch (const InputError& e) {
      EXPECT_EQ(e.line(), 1);
      EXPECT_NE(std::string(e.what()).find("garbled value '" + part[k] + "x'"), std::string::npos) << e.what();
    }
  }
  for (const char* stage : {"STAGE t1 1 5o0 0 1\n", "STAGE t1 1 500 0x 1\n", "STAGE t1 1 500 0 1x\n"})
    EXPECT_THROW(proof::parse_proof_output(stage, "o", {kOne}, 10), InputError) << stage;
  EXPECT_THROW(proof::parse_proof_output("PART t1 1 s1 1.5 1.0 0.1 3.0 1\n", "o", {kOne}, 10), InputError);
  EXPECT_THROW(proof::parse_proof_output("END\n", "o", {kOne}, 10), InputError);
  EXPECT_THROW(proof::parse_proof_output("BEGIN\n", "o", {kOne}, 10), InputError);
}
