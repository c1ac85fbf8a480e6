// Elmore delay against hand calculations
#include <gtest/gtest.h>

#include <cmath>

#include "rc/elmore.hpp"
#include "test_util.hpp"

using namespace tla;
using tla::test::add;

namespace {
const rc::SinkDelay& at(const std::vector<rc::SinkDelay>& d, const std::string& sink) {
  for (const auto& x : d)
    if (x.sink == sink) return x;
  throw std::runtime_error("no sink " + sink);
}
}  // namespace

TEST(Elmore, FourSegmentChainAndItsSplit) {
  // R in ohm, C in fF, so R*C is in 1e-3 ps; every value differs so a swapped index shows.
  const double R1 = 100, R2 = 200, R3 = 300, R4 = 400, C1 = 1, C2 = 2, C3 = 3, C4 = 4, CinB = 5;
  auto t = test::with_driver("four");
  int k = add(t, "n1", 0, R1, C1);
  k = add(t, "n2", k, R2, C2);
  k = add(t, "n3", k, R3, C3);
  add(t, "B", k, R4, C4, CinB, true);
  const auto d = rc::elmore(t);
  const double tint = R1 * C1 + (R1 + R2) * C2 + (R1 + R2 + R3) * C3 + (R1 + R2 + R3 + R4) * C4;
  const double text = (R1 + R2 + R3 + R4) * CinB;
  EXPECT_NEAR(at(d, "B").td_ps, (tint + text) * 1e-3, 1e-12);  // 6.5 + 5.0 = 11.5 ps
  EXPECT_NEAR(at(d, "B").td_ps, 11.5, 1e-12);
  EXPECT_NEAR(at(d, "B").tint_ps, tint * 1e-3, 1e-12);
  EXPECT_NEAR(at(d, "B").text_ps, text * 1e-3, 1e-12);
  EXPECT_NEAR(at(d, "B").t50_est_ps, 11.5 * 0.6931471805599453, 1e-9);
  EXPECT_NEAR(at(d, "B").t1090_est_ps, 11.5 * 2.1972245773362196, 1e-9);
  EXPECT_EQ(at(d, "B").depth, 4);
  EXPECT_EQ(at(d, "B").branch_nodes, 0);
}

TEST(Elmore, BranchAToBAndAToC) {
  // A -R1- 1 -R2- 2, then 2 -R3- 3 -R4- 4 (B) and 2 -R5- 5 -R6- 6 -R7- 7 (C).
  const double R[8] = {0, 11, 23, 37, 41, 53, 67, 79}, C[8] = {0, 1.5, 2.5, 3.5, 4.5, 5.5, 6.5, 7.5};
  auto t = test::with_driver("branch");
  const int n1 = add(t, "n1", 0, R[1], C[1]);
  const int n2 = add(t, "n2", n1, R[2], C[2]);
  const int n3 = add(t, "n3", n2, R[3], C[3]);
  add(t, "B", n3, R[4], C[4], 0, true);
  const int n5 = add(t, "n5", n2, R[5], C[5]);
  const int n6 = add(t, "n6", n5, R[6], C[6]);
  add(t, "C", n6, R[7], C[7], 0, true);
  const auto d = rc::elmore(t);
  const double ab = R[1] * C[1] + (R[1] + R[2]) * (C[2] + C[5] + C[6] + C[7]) + (R[1] + R[2] + R[3]) * C[3] +
                    (R[1] + R[2] + R[3] + R[4]) * C[4];
  const double ac = R[1] * C[1] + (R[1] + R[2]) * (C[2] + C[3] + C[4]) + (R[1] + R[2] + R[5]) * C[5] +
                    (R[1] + R[2] + R[5] + R[6]) * C[6] + (R[1] + R[2] + R[5] + R[6] + R[7]) * C[7];
  EXPECT_NEAR(at(d, "B").td_ps, ab * 1e-3, 1e-12);
  EXPECT_NEAR(at(d, "C").td_ps, ac * 1e-3, 1e-12);
  EXPECT_EQ(at(d, "B").branch_nodes, 1);
  EXPECT_EQ(at(d, "C").depth, 5);
}

TEST(Elmore, NetDelaysSlideExample) {
  const double R1 = 10, R2 = 20, R3 = 30, R4 = 40, C1 = 1, C2 = 2, C3 = 3, C4 = 4;
  auto t = test::with_driver("slide");
  const int n1 = add(t, "n1", 0, R1, C1);
  const int n2 = add(t, "n2", n1, R2, C2);
  add(t, "s3", n2, R3, C3, 0, true);
  add(t, "s4", n2, R4, C4, 0, true);
  const auto d = rc::elmore(t);
  EXPECT_NEAR(at(d, "s3").td_ps, (R1 * (C1 + C2 + C3 + C4) + R2 * (C2 + C3 + C4) + R3 * C3) * 1e-3, 1e-12);
  EXPECT_NEAR(at(d, "s4").td_ps, (R1 * C1 + (R1 + R2) * C2 + (R1 + R2) * C3 + (R1 + R2 + R4) * C4) * 1e-3, 1e-12);
}

TEST(Elmore, FamilyByName) {
  EXPECT_EQ(rc::tree_family("chain_12"), "chain");
  EXPECT_EQ(rc::tree_family("bal3_40"), "balanced");
  EXPECT_EQ(rc::tree_family("unbal_17_s3"), "unbalanced");
  EXPECT_EQ(rc::tree_family("rc1"), "single");
  EXPECT_EQ(rc::tree_family("mynet"), "other");
}
