// Tests of the MNA moments
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

#include "rc/elmore.hpp"
#include "rc/moments.hpp"
#include "rc/spef.hpp"
#include "test_util.hpp"

using namespace tla;

TEST(Moments, MnaEqualsWalkOnEveryCommittedCase) {
  int cases = 0;
  for (const auto& e : std::filesystem::directory_iterator(test::source_dir() + "/tests/cases/rc")) {
    if (e.path().extension() != ".spef") continue;
    for (const auto& t : rc::read_spef_file(e.path().string())) {
      ++cases;
      const auto mna = rc::mna_moments(t);
      for (const auto& d : rc::elmore(t)) {
        const int k = t.find(d.sink);
        EXPECT_NEAR(mna.m1_ps[k], d.td_ps, 1e-9 * d.td_ps) << t.name << "/" << d.sink;
        EXPECT_NEAR(mna.m2_ps2[k], d.m2_ps2, 1e-9 * d.m2_ps2) << t.name << "/" << d.sink;
      }
    }
  }
  EXPECT_GE(cases, 30);
}

TEST(Moments, SingleRcByHand) {
  // m1 = RC, m2 = (RC)^2 for one R and one C.
  auto t = test::with_driver("rc");
  test::add(t, "s1", 0, 1000, 0, 2, true);  // 1 kohm, 2 fF: RC = 2 ps
  const auto mna = rc::mna_moments(t);
  EXPECT_NEAR(mna.m1_ps[1], 2.0, 1e-12);
  EXPECT_NEAR(mna.m2_ps2[1], 4.0, 1e-12);
  EXPECT_NEAR(rc::elmore(t)[0].m2_ps2, 4.0, 1e-12);
}
