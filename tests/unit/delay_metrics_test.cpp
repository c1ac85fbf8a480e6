// Tests of D2M beside ln(2) T_D
#include <gtest/gtest.h>

#include <cmath>

#include "report/delay_metrics.hpp"
#include "test_util.hpp"
#include "util/error.hpp"

using namespace tla;

namespace {

report::SinkD2m sink(const std::string& name, double td, double m2, double t50, const std::string& family = "chain") {
  proof::ElmoreRow e;
  e.net = "t";
  e.sink = name;
  e.family = family;
  e.depth = 3;
  e.td_ps = td;
  e.m2_ps2 = m2;
  proof::MeasuredRow m;
  m.net = "t";
  m.sink = name;
  m.status = "ok";
  m.t50_ps = t50;
  m.m2_ps2 = m2 * 1.002;
  return report::sink_d2m(e, m);
}

}  // namespace

TEST(D2m, ByHandAndWhichIsCloser) {
  // A single pole: D2M = ln(2) m1^2 / m1 = ln(2) T_D
  const auto one = sink("s1", 2, 4, 1.4);
  EXPECT_NEAR(one.d2m_ps, 2 * std::log(2.0), 1e-12);
  EXPECT_EQ(report::closer(one), report::Closer::equal);

  // m1 = 10, m2 = 85: D2M = 100 ln 2 / sqrt(85) = 7.518 ps against ln(2) T_D = 6.931 ps
  const auto far = sink("s2", 10, 85, 7.6);
  EXPECT_NEAR(far.d2m_ps, 100 * std::log(2.0) / std::sqrt(85.0), 1e-12);
  EXPECT_EQ(report::closer(far), report::Closer::d2m);
  EXPECT_NEAR(far.d2m_error_pct(), (far.d2m_ps - 7.6) / 7.6 * 100, 1e-12);
  EXPECT_EQ(report::closer(sink("s3", 10, 85, 6.9)), report::Closer::ln2_td);
  // Just either side of the midpoint of the two estimates
  const double mid = (far.d2m_ps + far.ln2_td_ps) / 2;
  EXPECT_EQ(report::closer(sink("s4", 10, 85, mid * (1 + 1e-9))), report::Closer::d2m);
  EXPECT_EQ(report::closer(sink("s5", 10, 85, mid * (1 - 1e-9))), report::Closer::ln2_td);
}

TEST(D2m, ASinkWithoutAMeasuredT50OrAMomentIsRefused) {
  proof::ElmoreRow e;
  e.net = "t";
  e.sink = "s1";
  e.td_ps = 1;
  e.m2_ps2 = 1;
  proof::MeasuredRow m;
  m.status = "failed t50";
  EXPECT_THROW(report::sink_d2m(e, m), RunError);
  m.status = "ok";
  m.t50_ps = 0.7;
  e.m2_ps2 = 0;
  EXPECT_THROW(report::sink_d2m(e, m), RunError);
}

TEST(D2m, TheSectionListsTheSinksOfEachSideAndRanksTheGainsInBothOrders) {
  for (int order = 0; order < 2; ++order) {
    // s2 gains 10.6 points, s3 gains 2.2; s4 is where ln(2) T_D is closer
    std::vector<report::SinkD2m> sinks{sink("s1", 2, 4, 1.4, "single"), sink("s2", 10, 85, 8.0), sink("s3", 10, 85, 7.4),
                                       sink("s4", 10, 85, 6.9)};
    if (order) std::swap(sinks[1], sinks[2]);
    const std::string md = report::d2m_section(sinks);
    EXPECT_TRUE(test::has(md, "| chain | 3 | 0.200 | 0.85 | 0.85 | 0.85 | 2 | 1 | 0 |\n")) << md;
    EXPECT_TRUE(test::has(md, "| single | 1 | 0.200 | 1 | 1 | 1 | 0 | 0 | 1 |\n")) << md;
    const auto ln2_part = md.find("### Sinks where ln(2)*T_D is closer"), gains = md.find("### The ten sinks");
    ASSERT_NE(ln2_part, std::string::npos);
    ASSERT_NE(gains, std::string::npos);
    EXPECT_NE(md.find("| t/s4 | 3 | 0.85 | 6.9 |", ln2_part), std::string::npos) << md;
    EXPECT_GT(md.find("| t/s4 |", ln2_part), ln2_part);
    EXPECT_LT(md.find("| t/s4 |", ln2_part), gains);
    EXPECT_LT(md.find("| t/s2 |", gains), md.find("| t/s3 |", gains)) << order;
  }
}
