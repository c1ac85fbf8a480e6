// Tests of the proof's measurements
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>

#include "proof/measure.hpp"
#include "proof/proof.hpp"
#include "util/error.hpp"

using namespace tla;

namespace {

const proof::TreeRequest kOne{"t1", {"s1", "s2"}, 0.5, {{0, 100}}};

std::string one_stage(const std::string& points = "500", const std::string& t_last = "100", const std::string& e_end = "4.3E-14",
                      bool end = true) {
  return "BEGIN t1\nSTAGE t1 1 " + points + " 0 " + t_last + "\n" + "PART t1 1 s1 2.0 1.5 0.1 1.25 3.0 1 " + e_end + "\n" +
         "PART t1 1 s2 3.0 2.5 0.1 failed 4.0 1 0\n" + (end ? "END t1\n" : "") + "DONE\n";
}

// Two stages, 0 to 10 ps and 10 to 1000 ps: s1 crosses 10% and 50% in stage 1 and 90% in stage 2; s2 crosses
// 50% inside stage 2's first step (0 to 0.01 ps of its clock), between 1 - v/V = 0.6 and 0.4.
const proof::TreeRequest kTwo{"t2", {"s1", "s2"}, 0.02, {{0, 10}, {10, 1000}}};
std::string two_stages(const std::string& s2_stage2 = "PART t2 2 s2 50 40 failed failed 30 0.4 0") {
  return "BEGIN t2\nSTAGE t2 1 300 0 10\nPART t2 1 s1 4.0 3.0 1.0 2.0 failed 1 0.2\nPART t2 1 s2 8.0 6.0 1.5 failed failed 1 0.6\n"
         "STAGE t2 2 400 0.01 990\nPART t2 2 s1 3.0 2.0 failed failed 5.0 0.19 0\n" +
         s2_stage2 + "\nEND t2\nDONE\n";
}

}  // namespace

TEST(ProofOutput, ReadsOneStage) {
  const auto rows = proof::parse_proof_output(one_stage(), "out.log", {kOne}, 1000);
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].status, "ok");
  EXPECT_DOUBLE_EQ(rows[0].m1_ps, 2.0 - 0.25);  // less t_r/2
  EXPECT_DOUBLE_EQ(rows[0].m2_ps2, 1.5 - 1.75 * 0.25 - 0.25 / 6);  // less m1 t_r/2 + t_r^2/6
  EXPECT_DOUBLE_EQ(rows[0].t50_ps, 1.25 - 0.25);  // from the input's 50% at t_r/2
  EXPECT_DOUBLE_EQ(rows[0].t10_ps, 0.1);
  EXPECT_DOUBLE_EQ(rows[0].t90_ps, 3.0);
  EXPECT_EQ(rows[0].points, 500);
  EXPECT_EQ(rows[0].stages, 1);
  EXPECT_DOUBLE_EQ(rows[0].t_r_ps, 0.5);
  EXPECT_EQ(rows[1].status, "failed t50");
  EXPECT_EQ(rows[1].m1_ps, 0);  // never a default value for a failed sink
  EXPECT_EQ(rows[1].m2_ps2, 0);
}

TEST(ProofOutput, SumsStagesAndFindsCrossingsWhereTheyFall) {
  const auto rows = proof::parse_proof_output(two_stages(), "out.log", {kTwo}, 1000);
  ASSERT_EQ(rows.size(), 2u);
  ASSERT_EQ(rows[0].status, "ok");
  // Stage 2's first step, 0.01 ps from 1 - v/V = 0.2 to 0.19, by the trapezoid rule.
  EXPECT_NEAR(rows[0].m1_ps, 4.0 + (0.2 + 0.19) / 2 * 0.01 + 3.0 - 0.01, 1e-12);
  // Stage 2 starts at 10 ps, so it adds 10 ps times its own integral of 1 - v/V to its integral of t'(1 - v/V).
  const double stage2 = (0.2 + 0.19) / 2 * 0.01 + 3.0, stage2_t = 0.19 * 0.01 * 0.01 / 2 + 2.0;
  EXPECT_NEAR(rows[0].m2_ps2, 3.0 + stage2_t + 10 * stage2 - rows[0].m1_ps * 0.01 - 0.02 * 0.02 / 6, 1e-12);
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
      "BEGIN t2\nSTAGE t2 1 300 0 10\nPART t2 1 s1 4.0 3.0 1.0 2.0 failed 1 0.2\nPART t2 1 s2 9.9 7.0 failed failed failed 1 0.95\n"
      "STAGE t2 2 400 0.01 990\nPART t2 2 s1 3.0 2.0 failed failed 5.0 0.19 0\nPART t2 2 s2 0.5 0.4 failed failed failed 0.05 0\nEND t2\nDONE\n";
  const auto rows = proof::parse_proof_output(text, "out.log", {kTwo}, 1000);
  ASSERT_EQ(rows[1].status, "ok");
  EXPECT_NEAR(rows[1].t10_ps, 10 + 0.01 * (0.95 - 0.9) / (0.95 - 0.05), 1e-12);
  EXPECT_NEAR(rows[1].t50_ps, 10 + 0.01 * (0.95 - 0.5) / (0.95 - 0.05) - 0.01, 1e-12);
  EXPECT_NEAR(rows[1].t90_ps, 10 + 0.01 * (0.95 - 0.1) / (0.95 - 0.05), 1e-12);

  // The step that ends just above 10% leaves t90 unfound
  std::string short_of = text;
  short_of.replace(short_of.find("0.5 0.4 failed failed failed 0.05 0"), 35, "0.5 0.4 failed failed failed 0.11 0");
  EXPECT_EQ(proof::parse_proof_output(short_of, "out.log", {kTwo}, 1000)[1].status, "failed t90");
}

namespace {

std::string number17(double v) {
  char b[40];
  std::snprintf(b, sizeof b, "%.17g", v);
  return b;
}

}  // namespace

// rc1 (tau = RC) under a step, cut into two stages at tau. Each stage's integrals are those of exp(-t/tau) on its
// own clock, so stage 2's integral of t'(1 - v/V) alone misses tau times its integral of 1 - v/V.
TEST(ProofOutput, TheSingleRcSplitAtTauGivesTauSquared) {
  const double tau = 1.849244, t_r = tau * 1e-9, e1 = std::exp(-1.0), e25 = std::exp(-25.0);
  const double integ1 = tau * (1 - e1), tinteg1 = tau * tau * (1 - 2 * e1);
  const double integ2 = tau * e1 * (1 - std::exp(-24.0)), tinteg2 = tau * tau * e1 * (1 - 25 * std::exp(-24.0));
  const std::string text = "BEGIN rc1\nSTAGE rc1 1 400 0 " + number17(tau) + "\nPART rc1 1 s1 " + number17(integ1) + " " +
                           number17(tinteg1) + " " + number17(tau * std::log(10.0 / 9)) + " " + number17(tau * std::log(2.0)) +
                           " failed 1 " + number17(e1) + "\nSTAGE rc1 2 600 0 " + number17(24 * tau) + "\nPART rc1 2 s1 " +
                           number17(integ2) + " " + number17(tinteg2) + " failed failed " + number17(tau * (std::log(10.0) - 1)) +
                           " " + number17(e1) + " " + number17(e25) + "\nEND rc1\nDONE\n";
  const proof::TreeRequest rc1{"rc1", {"s1"}, t_r, {{0, tau}, {tau, 25 * tau}}};
  const auto rows = proof::parse_proof_output(text, "o", {rc1}, 10000);
  ASSERT_EQ(rows[0].status, "ok");
  EXPECT_NEAR(rows[0].m1_ps, tau, 1e-8 * tau);
  EXPECT_NEAR(rows[0].m2_ps2, tau * tau, 1e-8 * tau * tau);
  EXPECT_NEAR(rows[0].t90_ps, tau * std::log(10.0), 1e-12);

  // Without the start time the sum reads 1 - 1/e of tau^2, -36.8%, and the check fails it
  const double without = (tinteg1 + tinteg2 - rows[0].m1_ps * t_r / 2) / (tau * tau) - 1;
  EXPECT_NEAR(without * 100, -36.79, 0.01);
  proof::ElmoreRow engine;
  engine.net = "rc1";
  engine.sink = "s1";
  engine.family = "single";
  engine.td_ps = tau;
  engine.t50_est_ps = std::log(2.0) * tau;
  engine.t1090_est_ps = std::log(9.0) * tau;
  engine.m2_ps2 = tau * tau;
  auto measured = rows;
  EXPECT_TRUE(proof::check_proof({engine}, measured).misses.empty());
  measured[0].m2_ps2 = (1 + without) * tau * tau;
  const auto c = proof::check_proof({engine}, measured);
  ASSERT_EQ(c.misses.size(), 1u);
  EXPECT_EQ(c.misses[0].rfind("miss m2 rc1/s1:", 0), 0u) << c.misses[0];
}

// rc1 under a ramp of t_r = tau/2. As a hand calculation, the ramp's own moments add to the tree's: the integral of 1 - v/V is
// tau + t_r/2 and that of t(1 - v/V) is tau^2 + tau t_r/2 + t_r^2/6 = 5.1667 ps^2 for tau = 2 ps, t_r = 1 ps. The
// integrals here are taken numerically from the exact ramp response.
TEST(ProofOutput, TheRampTermMatchesAHandCalculationOnTheSingleRc) {
  const double tau = 2, t_r = 1, end = 60;
  const auto e = [&](double t) {
    if (t <= t_r) return 1 - (t - tau * (1 - std::exp(-t / tau))) / t_r;
    return tau / t_r * (std::exp(t_r / tau) - 1) * std::exp(-t / tau);
  };

  // Integrate by Simpson's rule on each side of the ramp's corner
  double integ = 0, tinteg = 0;
  for (const auto& [a, b] : {std::pair{0.0, t_r}, std::pair{t_r, end}}) {
    const int n = 20000;
    const double h = (b - a) / n;
    for (int i = 0; i <= n; ++i) {
      const double t = a + i * h, w = (i == 0 || i == n ? 1 : i % 2 ? 4 : 2) * h / 3;
      integ += w * e(t);
      tinteg += w * t * e(t);
    }
  }
  EXPECT_NEAR(integ, 2.5, 1e-9);
  EXPECT_NEAR(tinteg, 4 + 1 + 1.0 / 6, 1e-9);

  const std::string text = "BEGIN r\nSTAGE r 1 900 0 60\nPART r 1 s1 " + number17(integ) + " " + number17(tinteg) +
                           " 0.8 1.9 5.1 1 " + number17(e(end)) + "\nEND r\nDONE\n";
  const auto rows = proof::parse_proof_output(text, "o", {{"r", {"s1"}, t_r, {{0, end}}}}, 1000);
  ASSERT_EQ(rows[0].status, "ok");
  EXPECT_NEAR(rows[0].m1_ps, tau, 1e-9);
  EXPECT_NEAR(rows[0].m2_ps2, tau * tau, 1e-9);
}

// A sink whose integral, t-weighted integral, first or last value failed is unmeasured, never read as 0.
TEST(ProofOutput, AFailedIntegralOrEndValueIsUnmeasured) {
  const auto status = [](const std::string& values) {
    const std::string text = "BEGIN t1\nSTAGE t1 1 500 0 100\nPART t1 1 s1 " + values + "\nPART t1 1 s2 3.0 2.5 0.1 1.5 4.0 1 0\nEND t1\nDONE\n";
    return proof::parse_proof_output(text, "o", {kOne}, 1000)[0].status;
  };
  EXPECT_EQ(status("2.0 1.5 0.1 1.25 3.0 1 0"), "ok");
  EXPECT_EQ(status("failed 1.5 0.1 1.25 3.0 1 0"), "failed integral in stage 1 of 1");
  EXPECT_EQ(status("2.0 failed 0.1 1.25 3.0 1 0"), "failed integral of t(1 - v/V) in stage 1 of 1");
  EXPECT_EQ(status("2.0 1.5 0.1 1.25 3.0 failed 0"), "failed first value in stage 1 of 1");
  EXPECT_EQ(status("2.0 1.5 0.1 1.25 3.0 1 failed"), "failed last value in stage 1 of 1");
  // A t-weighted integral at or below the ramp's own share leaves no m2
  EXPECT_EQ(status("2.0 0.0 0.1 1.25 3.0 1 0"), "implausible measure");
}

TEST(ProofOutput, AStageWithoutItsPartIsUnmeasured) {
  const auto rows = proof::parse_proof_output(two_stages("STAGE t2 3 1 0 1"), "o", {kTwo}, 1000);
  EXPECT_EQ(rows[1].status, "no PART line in stage 2 of 2");
  const std::string no_stage = "BEGIN t2\nSTAGE t2 1 300 0 10\nPART t2 1 s1 4.0 3.0 1.0 2.0 3.0 1 0\nEND t2\n";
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
  EXPECT_THROW(proof::parse_proof_output("PART t1 1 s1 1.5 1.2 1.0x 0.1 3.0 1 0\n", "o", {kOne}, 10), InputError);
  // Each of the seven values, the integral first and the last value last; a STAGE line's three
  const std::vector<std::string> part = {"1.5", "1.2", "1.0", "0.1", "3.0", "1", "0"};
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
  EXPECT_THROW(proof::parse_proof_output("PART t1 1 s1 1.5 1.2 1.0 0.1 3.0 1\n", "o", {kOne}, 10), InputError);
  EXPECT_THROW(proof::parse_proof_output("END\n", "o", {kOne}, 10), InputError);
  EXPECT_THROW(proof::parse_proof_output("BEGIN\n", "o", {kOne}, 10), InputError);
}
