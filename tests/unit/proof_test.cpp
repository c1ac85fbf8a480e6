// The own checks of the proof: each just past its limit, worst and least picks in both orders, and missing
// or garbled measurements, which must fail.
#include <gtest/gtest.h>

#include <cmath>

#include "spice/proof.hpp"
#include "test_util.hpp"
#include "util/error.hpp"

using namespace tla;

namespace {

spice::ElmoreRow erow(const std::string& net, const std::string& sink, double td, const std::string& family = "chain", int nodes = 5) {
  spice::ElmoreRow r;
  r.net = net;
  r.sink = sink;
  r.family = family;
  r.nodes = nodes;
  r.td_ps = td;
  r.t50_est_ps = std::log(2.0) * td;
  r.t1090_est_ps = std::log(9.0) * td;
  return r;
}

spice::MeasuredRow mrow(const std::string& net, const std::string& sink, double m1, double t50, double t10 = 1, double t90 = 2) {
  spice::MeasuredRow r;
  r.net = net;
  r.sink = sink;
  r.status = "ok";
  r.points = 100;
  r.m1_ps = m1;
  r.t50_ps = t50;
  r.t10_ps = t10;
  r.t90_ps = t90;
  return r;
}

// rc1 with exact constants, so only the rows under test can miss.
void add_rc1(std::vector<spice::ElmoreRow>& e, std::vector<spice::MeasuredRow>& m) {
  e.push_back(erow("rc1", "s1", 2.0, "single", 2));
  m.push_back(mrow("rc1", "s1", 2.0, 2.0 * std::log(2.0), 2.0 * std::log(10.0 / 9.0), 2.0 * std::log(10.0)));
}

double figure(const spice::ProofCheck& c, const std::string& name) {
  for (const auto& [n, v] : c.figures)
    if (n == name) return v;
  throw std::runtime_error("no figure " + name);
}

bool missed(const spice::ProofCheck& c, const std::string& text) {
  for (const auto& m : c.misses)
    if (m.find(text) != std::string::npos) return true;
  return false;
}

}  // namespace

TEST(ProofCheck, MomentJustInsideAndJustPastOnePercent) {
  std::vector<spice::ElmoreRow> e{erow("t", "a", 100.99), erow("t", "b", 101.01)};
  std::vector<spice::MeasuredRow> m{mrow("t", "a", 100, 50), mrow("t", "b", 100, 50)};
  add_rc1(e, m);
  const auto c = spice::check_proof(e, m);
  EXPECT_FALSE(missed(c, "moment t/a"));  // 0.99%
  EXPECT_TRUE(missed(c, "moment t/b"));   // 1.01%
  EXPECT_NEAR(figure(c, "moment_error_max_pct"), 1.01, 1e-9);
}

TEST(ProofCheck, BoundFailsWhenT50IsJustAboveTd) {
  std::vector<spice::ElmoreRow> e{erow("t", "a", 100)};
  std::vector<spice::MeasuredRow> m{mrow("t", "a", 100, 100.1)};
  add_rc1(e, m);
  const auto c = spice::check_proof(e, m);
  EXPECT_TRUE(missed(c, "bound t/a"));
  EXPECT_NEAR(figure(c, "bound_margin_min_pct"), (100 - 100.1) / 100.1 * 100, 1e-9);
}

TEST(ProofCheck, WorstAndLeastPicksInBothOrders) {
  for (int order = 0; order < 2; ++order) {
    std::vector<spice::ElmoreRow> e{erow("t", "a", 100.5), erow("t", "b", 100.2)};
    std::vector<spice::MeasuredRow> m{mrow("t", "a", 100, 80), mrow("t", "b", 100, 60)};
    if (order) {
      std::swap(e[0], e[1]);
      std::swap(m[0], m[1]);
    }
    add_rc1(e, m);
    const auto c = spice::check_proof(e, m);
    EXPECT_NEAR(figure(c, "moment_error_max_pct"), 0.5, 1e-9) << order;
    EXPECT_NEAR(figure(c, "bound_margin_min_pct"), (100.5 - 80) / 80 * 100, 1e-9) << order;
  }
}

TEST(ProofCheck, SingleRcJustPastOnePercent) {
  std::vector<spice::ElmoreRow> e{erow("rc1", "s1", 2.0, "single", 2)};
  const double t50 = 2.0 * std::log(2.0) / 1.0101;  // t50_est is 1.01% above t50
  std::vector<spice::MeasuredRow> m{mrow("rc1", "s1", 2.0, t50, 0.2, 0.2 + 2.0 * std::log(9.0) * 1.0099)};
  const auto c = spice::check_proof(e, m);
  EXPECT_TRUE(missed(c, "single_rc_t50 rc1/s1"));
  EXPECT_FALSE(missed(c, "single_rc_t1090"));  // 0.98% off
  EXPECT_NEAR(figure(c, "k50"), t50 / 2.0, 1e-12);
}

TEST(ProofCheck, DroppedLn2IsCaughtAtRc1) {
  // The estimate as T_D itself: 44% above t50.
  std::vector<spice::ElmoreRow> e{erow("rc1", "s1", 2.0, "single", 2)};
  e[0].t50_est_ps = 2.0;
  std::vector<spice::MeasuredRow> m{mrow("rc1", "s1", 2.0, 2.0 * std::log(2.0), 0.2, 0.2 + 2.0 * std::log(9.0))};
  EXPECT_TRUE(missed(spice::check_proof(e, m), "single_rc_t50 rc1/s1"));
}

TEST(ProofCheck, AMissingRowIsUnmeasured) {
  std::vector<spice::ElmoreRow> e{erow("t", "a", 100), erow("t", "b", 100)};
  std::vector<spice::MeasuredRow> m{mrow("t", "a", 100, 80)};
  add_rc1(e, m);
  const auto c = spice::check_proof(e, m);
  EXPECT_TRUE(c.failed_run());
  EXPECT_EQ(figure(c, "sinks_unmeasured"), 1);
}

TEST(ProofCheck, NoSingleRcIsAFailedRun) {
  std::vector<spice::ElmoreRow> e{erow("t", "a", 100)};
  std::vector<spice::MeasuredRow> m{mrow("t", "a", 100, 80)};
  EXPECT_TRUE(spice::check_proof(e, m).failed_run());
}

TEST(ProofCheck, FamilyCountsAndNodeRange) {
  std::vector<spice::ElmoreRow> e{erow("c", "s1", 10, "chain", 3), erow("b", "s1", 10, "balanced", 40),
                                  erow("b", "s2", 10, "balanced", 40), erow("u", "s1", 10, "unbalanced", 17)};
  std::vector<spice::MeasuredRow> m;
  for (const auto& r : e) m.push_back(mrow(r.net, r.sink, 10, 5));
  add_rc1(e, m);
  const auto c = spice::check_proof(e, m);
  EXPECT_EQ(figure(c, "trees"), 3);
  EXPECT_EQ(figure(c, "trees_balanced"), 1);
  EXPECT_EQ(figure(c, "tree_nodes_min"), 3);  // rc1's 2 nodes stand apart
  EXPECT_EQ(figure(c, "tree_nodes_max"), 40);
}

TEST(ProofCsv, GarbledAndMissingFilesFail) {
  const std::string dir = test::temp_dir("measured");
  const std::string head = "net,sink,status,points,m1_ps,t50_ps,t10_ps,t90_ps\n";
  EXPECT_THROW(spice::read_measured_csv(dir + "/none.csv"), InputError);
  EXPECT_THROW(spice::read_measured_csv(test::write_temp(dir, "g1.csv", head + "t,a,ok,10,1.0,0.7x,0.1,2\n")), InputError);
  EXPECT_THROW(spice::read_measured_csv(test::write_temp(dir, "g2.csv", head + "t,a,ok,10,1.0,0.7,0.1\n")), InputError);
  EXPECT_THROW(spice::read_measured_csv(test::write_temp(dir, "g3.csv", head + "t,a,ok,10,,0.7,0.1,2\n")), InputError);
  EXPECT_THROW(spice::read_measured_csv(test::write_temp(dir, "g4.csv", head + "t,a,failed t50,10,1.0,,,\n")), InputError);
  EXPECT_THROW(spice::read_measured_csv(test::write_temp(dir, "g5.csv", "net,sink\nt,a\n")), InputError);
  const auto ok = spice::read_measured_csv(test::write_temp(dir, "ok.csv", head + "t,a,ok,10,1.0,0.7,0.1,2\nt,b,over_cap,9000,,,,\n"));
  ASSERT_EQ(ok.size(), 2u);
  EXPECT_EQ(ok[1].status, "over_cap");
}

TEST(ProofCsv, RoundTrip) {
  const std::string dir = test::temp_dir("measured");
  std::vector<spice::MeasuredRow> rows{mrow("t", "a", 1.25, 0.75, 0.1, 2.5)};
  rows.push_back(rows[0]);
  rows[1].sink = "b";
  rows[1].status = "failed: t50";
  spice::write_measured_csv(dir + "/m.csv", rows);
  const auto back = spice::read_measured_csv(dir + "/m.csv");
  ASSERT_EQ(back.size(), 2u);
  EXPECT_DOUBLE_EQ(back[0].m1_ps, 1.25);
  EXPECT_EQ(back[1].status, "failed: t50");
}
