// Tests of the two-moment wire models
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

#include "rc/moments.hpp"
#include "rc/spef.hpp"
#include "scratch_dir.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"
#include "wire/model.hpp"
#include "wire/netlist.hpp"

using namespace tla;

namespace {

// The moments of a model's own transfer function, from its parameters
std::pair<double, double> model_moments(const wire::SinkModel& m) {
  switch (m.kind) {
    case wire::Kind::one_pole: return {m.tau1_ps, m.tau1_ps * m.tau1_ps};
    case wire::Kind::two_poles:
      return {m.tau1_ps + m.tau2_ps, m.tau1_ps * m.tau1_ps + m.tau1_ps * m.tau2_ps + m.tau2_ps * m.tau2_ps};
    case wire::Kind::pole_zero: return {m.tau_p_ps - m.tau_z_ps, m.tau_p_ps * (m.tau_p_ps - m.tau_z_ps)};
    case wire::Kind::refused: break;
  }
  return {0, 0};
}

}  // namespace

TEST(WireFit, TheKindFollowsRAtEachBoundary) {
  const double m1 = 10;
  const auto kind = [&](double r) { return wire::fit_sink("s1", m1, r * m1 * m1).kind; };
  EXPECT_EQ(kind(0.4), wire::Kind::refused);
  EXPECT_EQ(kind(0.75 * (1 - 1e-12)), wire::Kind::refused);
  EXPECT_EQ(kind(0.75), wire::Kind::two_poles);
  EXPECT_EQ(kind(1 - 2e-9), wire::Kind::two_poles);
  EXPECT_EQ(kind(1 - 0.5e-9), wire::Kind::one_pole);
  EXPECT_EQ(kind(1.0), wire::Kind::one_pole);
  EXPECT_EQ(kind(1 + 0.5e-9), wire::Kind::one_pole);
  EXPECT_EQ(kind(1 + 2e-9), wire::Kind::pole_zero);
  EXPECT_EQ(kind(8.9e4), wire::Kind::pole_zero);
  EXPECT_THROW(wire::fit_sink("s1", 0, 1), RunError);
  EXPECT_THROW(wire::fit_sink("s1", 1, -1), RunError);
  EXPECT_THROW(wire::fit_sink("s1", 1, std::nan("")), RunError);
}

TEST(WireFit, EachModelMatchesBothMoments) {
  for (const double r : {0.75, 0.7666, 0.85, 0.999, 1.0, 1.001, 1.5, 50.0, 8.9e4}) {
    const double m1 = 3.7, m2 = r * m1 * m1;
    const auto m = wire::fit_sink("s1", m1, m2);
    ASSERT_NE(m.kind, wire::Kind::refused) << r;
    // tau_p - tau_z cancels by r, so the check allows for it
    const auto [own1, own2] = model_moments(m);
    EXPECT_NEAR(own1, m1, 1e-14 * m1 * std::max(100.0, r)) << r;
    EXPECT_NEAR(own2, m2, 1e-14 * m2 * std::max(100.0, r)) << r;
    EXPECT_NEAR(m.r, r, 1e-12 * r);
  }
  // Two poles: tau1 = (m1 + sqrt(4 m2 - 3 m1^2))/2 = 7 and tau2 = 3 for m1 = 10, m2 = 79
  const auto two = wire::fit_sink("s1", 10, 79);
  EXPECT_NEAR(two.tau1_ps, 7, 1e-12);
  EXPECT_NEAR(two.tau2_ps, 3, 1e-12);
  // At r = 3/4 both poles sit at m1/2
  const auto twin = wire::fit_sink("s1", 10, 75);
  EXPECT_DOUBLE_EQ(twin.tau1_ps, 5);
  EXPECT_DOUBLE_EQ(twin.tau2_ps, 5);
  // Pole and zero: tau_p = m2/m1 = 15, tau_z = tau_p - m1 = 5 for m1 = 10, m2 = 150
  const auto pz = wire::fit_sink("s1", 10, 150);
  EXPECT_DOUBLE_EQ(pz.tau_p_ps, 15);
  EXPECT_DOUBLE_EQ(pz.tau_z_ps, 5);
}

TEST(WireFit, D2mByHand) {
  // ln(2) m1^2 / sqrt(m2): 2 ln 2 for m1 = 2, m2 = 4, and ln 2 times T_D for a single RC
  EXPECT_NEAR(wire::fit_sink("s1", 2, 4).d2m_ps, 2 * std::log(2.0), 1e-12);
  EXPECT_NEAR(wire::fit_sink("s1", 10, 150).d2m_ps, std::log(2.0) * 100 / std::sqrt(150.0), 1e-12);
  // A refused sink keeps its D2M
  EXPECT_NEAR(wire::fit_sink("s1", 10, 70).d2m_ps, std::log(2.0) * 100 / std::sqrt(70.0), 1e-12);
}

TEST(WireStep, OnePoleAndPoleZeroInClosedForm) {
  const auto one = wire::step_figures(wire::fit_sink("s1", 2, 4));
  EXPECT_NEAR(one.t50_ps, 2 * std::log(2.0), 1e-12);
  EXPECT_NEAR(one.t1090_ps(), 2 * std::log(9.0), 1e-12);
  EXPECT_EQ(one.iterations, 0);

  // r = 1.5 jumps to 1/3 at once: t10 = 0, t50 = tau_p ln(2/r), t90 = tau_p ln(10/r)
  const auto pz = wire::step_figures(wire::fit_sink("s1", 10, 150));
  EXPECT_EQ(pz.t10_ps, 0);
  EXPECT_NEAR(pz.t50_ps, 15 * std::log(2 / 1.5), 1e-12);
  EXPECT_NEAR(pz.t90_ps, 15 * std::log(10 / 1.5), 1e-12);
  EXPECT_EQ(pz.iterations, 0);

  // Just under r = 10/9 the 10% point is still a time, and at r = 50 every level is reached at once
  const auto low = wire::step_figures(wire::fit_sink("s1", 10, 111));
  EXPECT_NEAR(low.t10_ps, 11.1 * std::log(10 / (9 * 1.11)), 1e-12);
  EXPECT_GT(low.t10_ps, 0);
  const auto shielded = wire::step_figures(wire::fit_sink("s1", 10, 5000));
  EXPECT_EQ(shielded.t50_ps, 0);
  EXPECT_EQ(shielded.t1090_ps(), 0);
}

TEST(WireStep, TwoPolesByABoundedRootSearch) {
  const auto m = wire::fit_sink("s1", 10, 79);  // tau 7 and 3
  const auto f = wire::step_figures(m);
  const auto naive = [](double t) { return (7 * std::exp(-t / 7) - 3 * std::exp(-t / 3)) / 4; };
  EXPECT_NEAR(naive(f.t10_ps), 0.9, 1e-12);
  EXPECT_NEAR(naive(f.t50_ps), 0.5, 1e-12);
  EXPECT_NEAR(naive(f.t90_ps), 0.1, 1e-12);
  EXPECT_GT(f.iterations, 0);
  EXPECT_LT(f.iterations, 3 * 100);

  // The double pole at r = 3/4: (1 + u) e^(-u) = 1/2 at u = 1.678346990
  const auto twin = wire::step_figures(wire::fit_sink("s1", 10, 75));
  EXPECT_NEAR(twin.t50_ps, 5 * 1.678346990, 1e-8);
  // and a hair above it, where the naive difference of two exponentials would cancel
  EXPECT_NEAR(wire::step_figures(wire::fit_sink("s1", 10, 75 * (1 + 1e-12))).t50_ps, twin.t50_ps, 1e-8);
}

TEST(WireStep, ARefusedSinkHasNoFigures) {
  EXPECT_THROW(wire::step_figures(wire::fit_sink("s1", 10, 70)), RunError);
  EXPECT_THROW(wire::step_remaining(wire::fit_sink("s1", 10, 70), 1), RunError);
}

TEST(WirePi, TheSingleRcIsItsOwnPi) {
  // y1 = C, y2 = -C RC, y3 = C (RC)^2, so C_far = C, C_near = 0 and R = R.
  const auto t = test::committed("rc1");
  const auto pi = wire::pi_model(t);
  EXPECT_NEAR(pi.y1_ff, 2, 1e-12);
  EXPECT_NEAR(pi.y2_ff_ps, -2 * 1.849244, 1e-12);
  EXPECT_NEAR(pi.y3_ff_ps2, 2 * 1.849244 * 1.849244, 1e-11);
  EXPECT_NEAR(pi.c_far_ff, 2, 1e-12);
  EXPECT_NEAR(pi.c_near_ff, 0, 1e-12);
  EXPECT_NEAR(pi.r_ohm, 924.622, 1e-9);
}

TEST(WirePi, ThePisOwnMomentsAreTheTreesFirstThree) {
  // A pi of C_near, R and C_far has y1 = C_near + C_far, y2 = -R C_far^2 and y3 = R^2 C_far^3.
  const auto pi = wire::pi_from_moments(10, -6, 9, "t");
  const double r = pi.r_ohm * rc::kOhmFemtofaradToPs;
  EXPECT_NEAR(pi.c_near_ff + pi.c_far_ff, 10, 1e-12);
  EXPECT_NEAR(-r * pi.c_far_ff * pi.c_far_ff, -6, 1e-12);
  EXPECT_NEAR(r * r * pi.c_far_ff * pi.c_far_ff * pi.c_far_ff, 9, 1e-12);
  EXPECT_NEAR(pi.c_far_ff, 4, 1e-12);
  EXPECT_NEAR(pi.r_ohm, 81.0 / 216 * 1000, 1e-9);
  // Moments of the wrong sign, or a tree whose capacitance is all on the pin, have no pi
  EXPECT_THROW(wire::pi_from_moments(10, 6, 9, "t"), RunError);
  EXPECT_THROW(wire::pi_from_moments(10, 0, 0, "t"), RunError);
  EXPECT_THROW(wire::pi_from_moments(10, -6, -9, "t"), RunError);
  // C_far = y2^2 / y3 reaches y1 at y3 = 3.6: C_near 0 is a pi (rc1's), a hair past it is refused by the tree's name
  EXPECT_EQ(wire::pi_from_moments(10, -6, 3.6, "t").c_near_ff, 0);
  try {
    wire::pi_from_moments(10, -6, 3.59, "t");
    ADD_FAILURE() << "a negative near capacitance was written";
  } catch (const RunError& e) {
    EXPECT_NE(std::string(e.what()).find("tree t: the pi model's near capacitance is negative"), std::string::npos) << e.what();
  }
}

// The tree walk's y1, y2 and y3 against the driving-point admittance expanded from the whole MNA matrices.
TEST(WirePi, TheTreeWalkEqualsMnaOnAnUnbalancedTree) {
  const auto t = test::committed("unbal_17_s3");
  const auto pi = wire::pi_model(t);
  const auto y = rc::admittance_moments(t, 4);
  ASSERT_EQ(y.size(), 5u);
  EXPECT_NEAR(y[0], 0, 1e-12);
  EXPECT_NEAR(y[1], t.c_total_ff(), 1e-9 * t.c_total_ff());
  EXPECT_NEAR(pi.y1_ff, y[1], 1e-9 * y[1]);
  EXPECT_NEAR(pi.y2_ff_ps, y[2], 1e-9 * std::abs(y[2]));
  EXPECT_NEAR(pi.y3_ff_ps2, y[3], 1e-9 * y[3]);
  EXPECT_LT(y[2], 0);
  EXPECT_GT(y[3], 0);
  EXPECT_LT(y[4], 0);
}

TEST(WireNetlist, PortsInTheTreesSinkOrderAndOneStageSetASink) {
  std::vector<wire::SinkModel> sinks{wire::fit_sink("s2", 10, 100), wire::fit_sink("s1", 10, 79), wire::fit_sink("u1:A", 10, 150)};
  const std::string text = wire::transfer_subcircuit("t", sinks);
  EXPECT_EQ(text.rfind(".subckt t_transfer in s2 s1 p__u1_3a_41\n", 0), 0u) << text;
  // One pole: a sensing source, R of 10 ps over 1 fF, the port's source
  EXPECT_TRUE(test::has(text, "Ea_1 m__1a 0 in 0 1\nRa_1 m__1a m__1b 10000\nCa_1 m__1b 0 1f\nEo_1 s2 0 m__1b 0 1\n")) << text;
  EXPECT_TRUE(test::has(text, "Ra_2 m__2a m__2b 7000\n") && test::has(text, "Eb_2 m__2c 0 m__2b 0 1\nRb_2 m__2c m__2d 3000\n")) << text;
  EXPECT_TRUE(test::has(text, "Eo_2 s1 0 m__2d 0 1\n"));
  // Pole and zero: R1 = m1/C = 10 kohm, R2 = tau_z/C = 5 kohm in series with C, the port taken between them
  EXPECT_TRUE(test::has(text, "Ra_3 m__3a m__3b 10000\nRb_3 m__3b m__3c 5000\nCb_3 m__3c 0 1f\nEo_3 p__u1_3a_41 0 m__3b 0 1\n")) << text;
  EXPECT_TRUE(test::has(text, ".ends t_transfer\n"));
  EXPECT_EQ(text.find("\n+"), std::string::npos);

  // Seventeen ports break onto a continuation line
  std::vector<wire::SinkModel> many;
  for (int i = 1; i <= 16; ++i) many.push_back(wire::fit_sink("s" + std::to_string(i), 10, 100));
  EXPECT_TRUE(test::has(wire::transfer_subcircuit("w", many), " s15\n+ s16\n")) << wire::transfer_subcircuit("w", many);
}

TEST(WireNetlist, ATreeWithARefusedSinkGetsThePiAndNoTransferPart) {
  auto t = test::committed("chain_05");
  std::vector<wire::SinkModel> sinks{wire::fit_sink("s1", 10, 70)};
  EXPECT_THROW(wire::transfer_subcircuit("chain_05", sinks), RunError);
  const std::string text = wire::wire_file(t, wire::pi_model(t), sinks, "written by a test");
  EXPECT_TRUE(test::has(text, ".subckt chain_05_pi in\n"));
  EXPECT_FALSE(test::has(text, "_transfer in"));
  EXPECT_TRUE(test::has(text, "* no chain_05_transfer: these sinks have r < 3/4 and no two-moment model: s1\n")) << text;
}

TEST(WireCmd, WritesEveryTreeAndListsTheRefusedSinksByName) {
  test::ScratchDir dir("wire");
  std::filesystem::create_directories(dir.path + "/cases");
  for (const char* t : {"rc1", "unbal_11_r4"})
    std::filesystem::copy_file(test::cases(std::string("rc/") + t + ".spef"), dir.path + "/cases/" + t + ".spef");
  std::filesystem::copy_file(test::cases("wire/taper_03.spef"), dir.path + "/cases/taper_03.spef");
  std::filesystem::create_directories(dir.path + "/out");
  test::write_temp(dir.path + "/out", "stale.sp", "* an earlier run's tree\n");
  const auto r = test::run_tla(dir.path, "wire --cases cases --out out --check");
  ASSERT_EQ(r.exit_code, 0) << r.output;
  EXPECT_TRUE(test::has(r.output, "refused taper_03/s1: r = 0.6")) << r.output;
  EXPECT_TRUE(test::has(r.output, "refused sinks: taper_03/s1\n")) << r.output;
  EXPECT_TRUE(test::has(r.output, "3 trees, 8 sinks (two_poles 3, one_pole 2, pole_zero 2, refused 1)")) << r.output;
  for (const char* t : {"rc1", "unbal_11_r4", "taper_03"}) EXPECT_TRUE(std::filesystem::exists(dir.path + "/out/" + t + ".sp")) << t;
  EXPECT_FALSE(std::filesystem::exists(dir.path + "/out/stale.sp"));
  EXPECT_FALSE(test::has(test::slurp(dir.path + "/out/taper_03.sp"), "_transfer in"));

  // Every sink has a row, the refused one without figures
  const auto table = read_result_csv(dir.path + "/out/wire.csv");
  ASSERT_EQ(table.rows.size(), 8u);
  for (size_t i = 0; i < table.rows.size(); ++i) {
    const bool refused = table.cell(i, "tree") == "taper_03";
    EXPECT_EQ(table.cell(i, "model") == "refused", refused) << i;
    EXPECT_EQ(table.cell(i, "t50_ps").empty(), refused) << i;
    EXPECT_FALSE(table.cell(i, "d2m_ps").empty()) << i;
  }
  EXPECT_EQ(read_result_csv(dir.path + "/out/pi.csv").rows.size(), 3u);
}

TEST(WireCmd, AGarbledSpefFails) {
  test::ScratchDir dir("wire");
  test::write_temp(dir.path, "bad.spef", "*SPEF \"IEEE 1481-1998\"\n*D_NET x 1\n*RES\n1 a b -5\n*END\n");
  EXPECT_EQ(test::run_tla(dir.path, "wire --cases . --out out").exit_code, 2);
}
