// Tests of P1
#include <gtest/gtest.h>

#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "rc/elmore.hpp"
#include "rc/spef.hpp"
#include "study/predict.hpp"
#include "test_util.hpp"
#include "util/error.hpp"

using namespace tla;

namespace {

liberty::Timing timing() {
  liberty::Timing t;
  t.related_pin = "CLK";
  t.cell_rise.index_1 = {10, 20, 40};
  t.cell_rise.index_2 = {1, 2, 4};
  t.cell_rise.values = {{10, 12, 17}, {15, 18, 25}, {22, 27, 39}};
  t.cell_fall = t.cell_rise;
  t.cell_fall.values = {{11, 14, 20}, {16, 21, 30}, {24, 31, 45}};
  return t;
}

}  // namespace

// P1 as a hand calculation gives it at DFFHQNx2, chain_03, 10 ps, rising QN. C_total = 1.10586734476 + 1.95153149644 + 0.845664151681 +
// 1.0552499914 (the sink pin) = 4.958312984281 fF, between index_2 2.88 and 5.76, so b = 2.078312984281 / 2.88 =
// 0.721636452875; 10 ps is index_1's second point, whose cell_rise row reads 63.8502 and 73.1236 there:
// 63.8502 + 0.721636452875 * 9.2734 = 70.542223482 ps. T_D(s1) = 188.502132679 ohm * 3.852445639521 fF (all
// capacitance past the first resistor) + 423.708250293 ohm * 1.900914143081 fF = 1.531627224602 ps, and ln(2) of
// it 1.061643092402 ps: P1 = 71.603866574 ps.
TEST(AuditP1, OnePointByHand) {
  const auto lib = liberty::read_library_file(test::source_dir() + "/liberty/tt/DFFHQNx2_ASAP7_75t_R.lib");
  const auto& t = liberty::find_timing(lib, "DFFHQNx2_ASAP7_75t_R", "QN", "CLK");
  const auto tree = test::committed("chain_03");
  const auto delays = rc::elmore(tree);
  EXPECT_NEAR(tree.c_total_ff(), 4.958312984281, 1e-11);
  EXPECT_NEAR(delays.at(0).td_ps, 1.531627224602, 1e-11);
  const auto p1 = study::predict_p1(t, "rise", 10, tree.c_total_ff(), delays.at(0).t50_est_ps);
  EXPECT_NEAR(p1.driver_ps, 70.542223482, 1e-8);
  EXPECT_NEAR(p1.wire_ps, 1.061643092402, 1e-11);
  EXPECT_NEAR(p1.arrival_ps(), 71.603866574, 1e-8);
  EXPECT_THROW(study::predict_p1(t, "up", 10, 1, 1), InputError);
}

// Off the grid in both axes, in the last interval and past it, on a table whose corners all differ; the fall
// table answers the fall edge.
TEST(AuditP1, OffTheGridAndInTheLastInterval) {
  // x1 = 12 (a = 0.2), x2 = 1.25 (b = 0.25): 0.6*10 + 0.15*15 + 0.2*12 + 0.05*18 = 11.55, plus a wire part of 3
  auto p = study::predict_p1(timing(), "rise", 12, 1.25, 3);
  EXPECT_DOUBLE_EQ(p.driver_ps, 11.55);
  EXPECT_DOUBLE_EQ(p.arrival_ps(), 14.55);
  // x1 = 35 (a = 0.75 in 20..40), x2 = 2.5 (b = 0.25 in 2..4): 0.1875*18 + 0.5625*27 + 0.0625*25 + 0.1875*39
  EXPECT_DOUBLE_EQ(study::predict_p1(timing(), "rise", 35, 2.5, 0).driver_ps, 27.4375);
  // Same point of the fall table: 0.1875*21 + 0.5625*31 + 0.0625*30 + 0.1875*45
  EXPECT_DOUBLE_EQ(study::predict_p1(timing(), "fall", 35, 2.5, 0).driver_ps, 31.6875);
  // Past the last index_2 point at x1 = 40: 27 + 2 * (39 - 27)
  EXPECT_DOUBLE_EQ(study::predict_p1(timing(), "rise", 40, 6, 0).driver_ps, 51);
}
