// Tests of the proof's checks
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>

#include "proof/proof.hpp"
#include "scratch_dir.hpp"
#include "test_util.hpp"
#include "util/digest.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

using namespace tla;

namespace {

proof::ElmoreRow erow(const std::string& net, const std::string& sink, double td, const std::string& family = "chain", int nodes = 5) {
  proof::ElmoreRow r;
  r.net = net;
  r.sink = sink;
  r.family = family;
  r.nodes = nodes;
  r.td_ps = td;
  r.t50_est_ps = std::log(2.0) * td;
  r.t1090_est_ps = std::log(9.0) * td;
  r.m2_ps2 = 1.0;
  return r;
}

proof::MeasuredRow mrow(const std::string& net, const std::string& sink, double m1, double t50, double t10 = 1, double t90 = 2) {
  proof::MeasuredRow r;
  r.net = net;
  r.sink = sink;
  r.status = "ok";
  r.points = 100;
  r.t_r_ps = t50 / 1000;
  r.stages = 1;
  r.m1_ps = m1;
  r.m2_ps2 = 1.0;
  r.t50_ps = t50;
  r.t10_ps = t10;
  r.t90_ps = t90;
  return r;
}

// rc1 with exact constants, so only the rows under test can miss.
void add_rc1(std::vector<proof::ElmoreRow>& e, std::vector<proof::MeasuredRow>& m) {
  e.push_back(erow("rc1", "s1", 2.0, "single", 2));
  m.push_back(mrow("rc1", "s1", 2.0, 2.0 * std::log(2.0), 2.0 * std::log(10.0 / 9.0), 2.0 * std::log(10.0)));
}

double figure(const proof::ProofCheck& c, const std::string& name) {
  for (const auto& [n, v] : c.figures)
    if (n == name) return v;
  throw std::runtime_error("no figure " + name);
}

bool missed(const proof::ProofCheck& c, const std::string& text) {
  for (const auto& m : c.misses)
    if (m.find(text) != std::string::npos) return true;
  return false;
}

}  // namespace

TEST(ProofCheck, MomentJustInsideAndJustPastOnePercent) {
  std::vector<proof::ElmoreRow> e{erow("t", "a", 100.99), erow("t", "b", 101.01)};
  std::vector<proof::MeasuredRow> m{mrow("t", "a", 100, 50), mrow("t", "b", 100, 50)};
  add_rc1(e, m);
  const auto c = proof::check_proof(e, m);
  EXPECT_FALSE(missed(c, "moment t/a"));  // 0.99%
  EXPECT_TRUE(missed(c, "moment t/b"));   // 1.01%
  EXPECT_NEAR(figure(c, "moment_error_max_pct"), 1.01, 1e-9);
}

TEST(ProofCheck, MomentExactlyAtOnePercentPasses) {
  for (const double td : {101.0, 99.0}) {
    std::vector<proof::ElmoreRow> e{erow("t", "a", td)};
    std::vector<proof::MeasuredRow> m{mrow("t", "a", 100, 50)};
    add_rc1(e, m);
    const auto c = proof::check_proof(e, m);
    EXPECT_FALSE(missed(c, "moment t/a")) << td;
    EXPECT_EQ(figure(c, "moment_error_max_pct"), 1.0) << td;
  }
  std::vector<proof::ElmoreRow> e{erow("t", "a", 101.000001)};
  std::vector<proof::MeasuredRow> m{mrow("t", "a", 100, 50)};
  add_rc1(e, m);
  EXPECT_TRUE(missed(proof::check_proof(e, m), "moment t/a"));
}

TEST(ProofCheck, BoundExactlyAtZeroPassesAndJustBelowMisses) {
  std::vector<proof::ElmoreRow> e{erow("t", "a", 80), erow("t", "b", 80 * (1 - 1e-12))};
  std::vector<proof::MeasuredRow> m{mrow("t", "a", 80, 80), mrow("t", "b", 80, 80)};
  add_rc1(e, m);
  const auto c = proof::check_proof(e, m);
  EXPECT_FALSE(missed(c, "bound t/a"));
  EXPECT_TRUE(missed(c, "bound t/b"));
  EXPECT_LT(figure(c, "bound_margin_min_pct"), 0);
  e.pop_back();
  m.erase(m.begin() + 1);
  EXPECT_EQ(figure(proof::check_proof(e, m), "bound_margin_min_pct"), 0.0);
}

TEST(ProofCheck, BoundFailsWhenT50IsJustAboveTd) {
  std::vector<proof::ElmoreRow> e{erow("t", "a", 100)};
  std::vector<proof::MeasuredRow> m{mrow("t", "a", 100, 100.1)};
  add_rc1(e, m);
  const auto c = proof::check_proof(e, m);
  EXPECT_TRUE(missed(c, "bound t/a"));
  EXPECT_NEAR(figure(c, "bound_margin_min_pct"), (100 - 100.1) / 100.1 * 100, 1e-9);
}

TEST(ProofCheck, WorstAndLeastPicksInBothOrders) {
  for (int order = 0; order < 2; ++order) {
    std::vector<proof::ElmoreRow> e{erow("t", "a", 100.5), erow("t", "b", 100.2)};
    std::vector<proof::MeasuredRow> m{mrow("t", "a", 100, 80), mrow("t", "b", 100, 60)};
    if (order) {
      std::swap(e[0], e[1]);
      std::swap(m[0], m[1]);
    }
    add_rc1(e, m);
    const auto c = proof::check_proof(e, m);
    EXPECT_NEAR(figure(c, "moment_error_max_pct"), 0.5, 1e-9) << order;
    EXPECT_NEAR(figure(c, "bound_margin_min_pct"), (100.5 - 80) / 80 * 100, 1e-9) << order;
  }
}

TEST(ProofCheck, SingleRcJustPastOnePercent) {
  std::vector<proof::ElmoreRow> e{erow("rc1", "s1", 2.0, "single", 2)};
  const double t50 = 2.0 * std::log(2.0) / 1.0101;  // t50_est is 1.01% above t50
  std::vector<proof::MeasuredRow> m{mrow("rc1", "s1", 2.0, t50, 0.2, 0.2 + 2.0 * std::log(9.0) * 1.0099)};
  const auto c = proof::check_proof(e, m);
  EXPECT_TRUE(missed(c, "single_rc_t50 rc1/s1"));
  EXPECT_FALSE(missed(c, "single_rc_t1090"));  // 0.98% off
  EXPECT_NEAR(figure(c, "k50"), t50 / 2.0, 1e-12);
}

TEST(ProofCheck, SingleRcExactlyAtOnePercentPassesAndJustPastMisses) {
  // t50 = 100 and t10-90 = 100 ps measured; the estimates at 101 are 1% off, at 101.000001 just past.
  for (const double est : {101.0, 101.000001}) {
    std::vector<proof::ElmoreRow> e{erow("rc1", "s1", 140, "single", 2)};
    e[0].t50_est_ps = est;
    e[0].t1090_est_ps = est;
    std::vector<proof::MeasuredRow> m{mrow("rc1", "s1", 140, 100, 10, 110)};
    const auto c = proof::check_proof(e, m);
    const bool past = est > 101;
    EXPECT_EQ(missed(c, "single_rc_t50 rc1/s1"), past) << est;
    EXPECT_EQ(missed(c, "single_rc_t1090 rc1/s1"), past) << est;
    if (!past) {
      EXPECT_EQ(figure(c, "single_rc_t50_error_pct"), 1.0);
      EXPECT_EQ(figure(c, "single_rc_t1090_error_pct"), 1.0);
    }
  }
}

TEST(ProofCheck, DroppedLn2IsCaughtAtRc1) {
  // The estimate as T_D itself: 44% above t50.
  std::vector<proof::ElmoreRow> e{erow("rc1", "s1", 2.0, "single", 2)};
  e[0].t50_est_ps = 2.0;
  std::vector<proof::MeasuredRow> m{mrow("rc1", "s1", 2.0, 2.0 * std::log(2.0), 0.2, 0.2 + 2.0 * std::log(9.0))};
  EXPECT_TRUE(missed(proof::check_proof(e, m), "single_rc_t50 rc1/s1"));
}

TEST(ProofCheck, AMissingRowIsUnmeasured) {
  std::vector<proof::ElmoreRow> e{erow("t", "a", 100), erow("t", "b", 100)};
  std::vector<proof::MeasuredRow> m{mrow("t", "a", 100, 80)};
  add_rc1(e, m);
  const auto c = proof::check_proof(e, m);
  EXPECT_TRUE(c.failed_run());
  EXPECT_EQ(figure(c, "sinks_unmeasured"), 1);
}

TEST(ProofCheck, AFolderWithoutTheSingleRcRunsTheMomentAndBoundChecksAlone) {
  std::vector<proof::ElmoreRow> e{erow("t", "a", 100)};
  std::vector<proof::MeasuredRow> m{mrow("t", "a", 100, 80)};
  const auto c = proof::check_proof(e, m);
  EXPECT_FALSE(c.failed_run());
  EXPECT_TRUE(c.misses.empty());
  EXPECT_EQ(c.checks_run, (std::vector<std::string>{"moment", "second moment", "bound"}));
  ASSERT_EQ(c.checks_not_run.size(), 1u);
  EXPECT_EQ(c.checks_not_run[0].rfind("single-RC constants:", 0), 0u) << c.checks_not_run[0];
  // The constants' figures are absent, never printed as a pass
  EXPECT_THROW(figure(c, "single_rc_t50_error_pct"), std::runtime_error);
  EXPECT_THROW(figure(c, "single_rc_t1090_error_pct"), std::runtime_error);
  EXPECT_THROW(figure(c, "k50"), std::runtime_error);
  EXPECT_EQ(figure(c, "moment_error_max_pct"), 0);

  // A moment miss still fails there
  m[0].m1_ps = 102;
  EXPECT_TRUE(missed(proof::check_proof(e, m), "moment t/a"));
}

TEST(ProofCheck, SecondMomentJustInsideAndJustPastOnePercent) {
  std::vector<proof::ElmoreRow> e{erow("t", "a", 10), erow("t", "b", 10)};
  std::vector<proof::MeasuredRow> m{mrow("t", "a", 10, 5), mrow("t", "b", 10, 5)};
  e[0].m2_ps2 = 100.99;
  e[1].m2_ps2 = 98.99;
  m[0].m2_ps2 = m[1].m2_ps2 = 100;
  add_rc1(e, m);
  const auto c = proof::check_proof(e, m);
  EXPECT_FALSE(missed(c, "m2 t/a"));  // 0.99%
  EXPECT_TRUE(missed(c, "m2 t/b"));   // 1.01% under
  EXPECT_FALSE(missed(c, "moment t/"));
  EXPECT_NEAR(figure(c, "m2_error_max_pct"), 1.01, 1e-9);
  EXPECT_EQ(figure(c, "m2_sinks_unmeasured"), 0);

  // Exactly 1% passes, in both directions
  for (const double m2 : {101.0, 99.0}) {
    e[1].m2_ps2 = m2;
    EXPECT_FALSE(missed(proof::check_proof(e, m), "m2 t/b")) << m2;
  }
}

TEST(ProofCheck, TheWorstSecondMomentIsPickedInBothOrders) {
  for (int order = 0; order < 2; ++order) {
    std::vector<proof::ElmoreRow> e{erow("t", "a", 10), erow("t", "b", 10)};
    std::vector<proof::MeasuredRow> m{mrow("t", "a", 10, 5), mrow("t", "b", 10, 5)};
    e[0].m2_ps2 = 100.5;
    e[1].m2_ps2 = 99.8;
    m[0].m2_ps2 = m[1].m2_ps2 = 100;
    if (order) {
      std::swap(e[0], e[1]);
      std::swap(m[0], m[1]);
    }
    add_rc1(e, m);
    const auto c = proof::check_proof(e, m);
    EXPECT_NEAR(figure(c, "m2_error_max_pct"), 0.5, 1e-9) << order;
    EXPECT_NE(std::find(c.notes.begin(), c.notes.end(), "worst m2 error at t/a"), c.notes.end()) << order;
  }
}

// A sink without a measured m2 fails the run and counts, and no figure is made up from the others.
TEST(ProofCheck, AnUnmeasuredSecondMomentIsAnError) {
  std::vector<proof::ElmoreRow> e{erow("t", "a", 10), erow("t", "b", 10)};
  std::vector<proof::MeasuredRow> m{mrow("t", "a", 10, 5), mrow("t", "b", 10, 5)};
  add_rc1(e, m);
  m[1].status = "failed integral of t(1 - v/V) in stage 2 of 3";
  auto c = proof::check_proof(e, m);
  EXPECT_TRUE(c.failed_run());
  EXPECT_EQ(figure(c, "m2_sinks_unmeasured"), 1);
  m.erase(m.begin() + 1);
  c = proof::check_proof(e, m);
  EXPECT_TRUE(c.failed_run());
  EXPECT_EQ(figure(c, "m2_sinks_unmeasured"), 1);

  // With no sink measured the worst error is no number
  for (auto& row : m) row.status = "cut off (no END line)";
  EXPECT_TRUE(std::isnan(figure(proof::check_proof(e, m), "m2_error_max_pct")));
}

// m2 is taken out of the ramp exactly, so a sink refused for its t50's ramp still has its m2 judged.
TEST(ProofCheck, ASlowRampLeavesTheSecondMomentJudged) {
  std::vector<proof::ElmoreRow> e{erow("t", "a", 100)};
  std::vector<proof::MeasuredRow> m{mrow("t", "a", 100, 50)};
  m[0].t_r_ps = 1;
  e[0].m2_ps2 = 2;
  add_rc1(e, m);
  const auto c = proof::check_proof(e, m);
  EXPECT_EQ(figure(c, "sinks_unmeasured"), 1);
  EXPECT_EQ(figure(c, "m2_sinks_unmeasured"), 0);
  EXPECT_TRUE(missed(c, "miss m2 t/a: m2 2 ps^2, ngspice 1 ps^2, error 100.000% > 1.00%"));
}

TEST(ProofCheck, ASingleRcPresentButUnmeasuredIsAFailedRun) {
  std::vector<proof::ElmoreRow> e{erow("t", "a", 100)};
  std::vector<proof::MeasuredRow> m{mrow("t", "a", 100, 80)};
  add_rc1(e, m);
  m.back().status = "failed t50";
  const auto c = proof::check_proof(e, m);
  EXPECT_TRUE(c.failed_run());
  EXPECT_EQ(c.checks_run, (std::vector<std::string>{"moment", "second moment", "bound", "single-RC constants"}));
  EXPECT_TRUE(std::isnan(figure(c, "single_rc_t50_error_pct")));
}

TEST(ProofCheck, TheTreeCountSaysTheSingleRcStandsApart) {
  std::vector<proof::ElmoreRow> e{erow("c", "s1", 10, "chain", 3)};
  std::vector<proof::MeasuredRow> m{mrow("c", "s1", 10, 5)};
  add_rc1(e, m);
  const auto c = proof::check_proof(e, m);
  EXPECT_EQ(figure(c, "trees"), 1);
  bool said = false;
  for (const auto& n : c.notes) said = said || n.rfind("trees = 1 counts the case set without the single RC", 0) == 0;
  EXPECT_TRUE(said);
}

TEST(ProofCheck, AT50TakenWithARampLongerThanT50Over100IsNotReported) {
  std::vector<proof::ElmoreRow> e{erow("t", "a", 100), erow("t", "b", 100)};
  std::vector<proof::MeasuredRow> m{mrow("t", "a", 100, 50), mrow("t", "b", 100, 50)};
  m[0].t_r_ps = 0.5;               // exactly t50/100
  m[1].t_r_ps = 0.5 * (1 + 1e-12);  // just longer
  add_rc1(e, m);
  const auto c = proof::check_proof(e, m);
  EXPECT_EQ(figure(c, "sinks_unmeasured"), 1);
  ASSERT_EQ(c.unmeasured.size(), 1u);
  EXPECT_EQ(c.unmeasured[0].rfind("t/b: t50 50.0000 ps taken with a ramp of", 0), 0u) << c.unmeasured[0];
}

TEST(ProofCheck, FamilyCountsAndNodeRange) {
  std::vector<proof::ElmoreRow> e{erow("c", "s1", 10, "chain", 3), erow("b", "s1", 10, "balanced", 40),
                                  erow("b", "s2", 10, "balanced", 40), erow("u", "s1", 10, "unbalanced", 17)};
  std::vector<proof::MeasuredRow> m;
  for (const auto& r : e) m.push_back(mrow(r.net, r.sink, 10, 5));
  add_rc1(e, m);
  const auto c = proof::check_proof(e, m);
  EXPECT_EQ(figure(c, "trees"), 3);
  EXPECT_EQ(figure(c, "trees_balanced"), 1);
  EXPECT_EQ(figure(c, "tree_nodes_min"), 3);  // rc1's 2 nodes stand apart
  EXPECT_EQ(figure(c, "tree_nodes_max"), 40);
}

TEST(ProofCsv, GarbledAndMissingFilesFail) {
  test::ScratchDir dir("measured");
  const std::string head = "net,sink,status,points,t_r_ps,stages,m1_ps,m2_ps2,t50_ps,t10_ps,t90_ps,deck,deck_sha256,sp_sha256\n";
  const std::string sha(64, 'a');
  const std::string tail = ",d/t.step.sp," + sha + "," + sha + "\n";
  EXPECT_THROW(proof::read_measured_csv(dir.path + "/none.csv"), InputError);
  EXPECT_THROW(proof::read_measured_csv(test::write_temp(dir.path, "g1.csv", with_end_line(head + "t,a,ok,10,0.001,1,1.0,1.1,0.7x,0.1,2" + tail))), InputError);
  EXPECT_THROW(proof::read_measured_csv(test::write_temp(dir.path, "g2.csv", with_end_line(head + "t,a,ok,10,0.001,1,1.0,1.1,0.7,0.1" + tail))), InputError);
  EXPECT_THROW(proof::read_measured_csv(test::write_temp(dir.path, "g3.csv", with_end_line(head + "t,a,ok,10,0.001,1,,1.1,0.7,0.1,2" + tail))), InputError);
  EXPECT_THROW(proof::read_measured_csv(test::write_temp(dir.path, "g4.csv", with_end_line(head + "t,a,failed t50,10,0.001,1,1.0,,,,," + tail))), InputError);
  EXPECT_THROW(proof::read_measured_csv(test::write_temp(dir.path, "g5.csv", with_end_line("net,sink\nt,a\n"))), InputError);
  // An ok row must name its ramp, its deck and the digests of its inputs.
  EXPECT_THROW(proof::read_measured_csv(test::write_temp(dir.path, "g6.csv", with_end_line(head + "t,a,ok,10,0,1,1.0,1.1,0.7,0.1,2" + tail))), InputError);
  EXPECT_THROW(proof::read_measured_csv(test::write_temp(dir.path, "g7.csv", with_end_line(head + "t,a,ok,10,0.001,1,1.0,1.1,0.7,0.1,2,d/t.step.sp,," + sha + "\n"))),
               InputError);
  EXPECT_THROW(proof::read_measured_csv(test::write_temp(dir.path, "g8.csv", with_end_line(head + "t,a,ok,10,0.001,1,1.0,1.1,0.7,0.1,2,," + sha + "," + sha + "\n"))),
               InputError);
  // An ok row without a positive m2, and an unmeasured row that carries one
  EXPECT_THROW(proof::read_measured_csv(test::write_temp(dir.path, "g9.csv", with_end_line(head + "t,a,ok,10,0.001,1,1.0,,0.7,0.1,2" + tail))), InputError);
  EXPECT_THROW(proof::read_measured_csv(test::write_temp(dir.path, "g10.csv", with_end_line(head + "t,a,ok,10,0.001,1,1.0,0,0.7,0.1,2" + tail))), InputError);
  EXPECT_THROW(proof::read_measured_csv(test::write_temp(dir.path, "g11.csv", with_end_line(head + "t,a,failed t50,10,0.001,1,,1.1,,,," + tail))), InputError);
  // The columns of release 2's measured.csv, before m2
  EXPECT_THROW(proof::read_measured_csv(test::write_temp(dir.path, "r2.csv", with_end_line(
                   "net,sink,status,points,t_r_ps,stages,m1_ps,t50_ps,t10_ps,t90_ps,deck,deck_sha256,sp_sha256\n"
                   "t,a,ok,10,0.001,1,1.0,0.7,0.1,2" + tail))),
               InputError);
  // The columns of release 1's first measured.csv, which named nothing it measured.
  EXPECT_THROW(proof::read_measured_csv(test::write_temp(dir.path, "old.csv", with_end_line("net,sink,status,points,m1_ps,t50_ps,t10_ps,t90_ps\nt,a,ok,10,1.0,0.7,0.1,2\n"))),
               InputError);
  const auto ok = proof::read_measured_csv(test::write_temp(dir.path, "ok.csv", with_end_line(head + "t,a,ok,10,0.001,1,1.0,1.1,0.7,0.1,2" + tail +
                                                                               "t,b,over_cap,9000,0.001,1,,,,,,,,\n")));
  ASSERT_EQ(ok.size(), 2u);
  EXPECT_EQ(ok[0].deck, "d/t.step.sp");
  EXPECT_EQ(ok[1].status, "over_cap");
}

TEST(ProofCsv, RoundTrip) {
  test::ScratchDir dir("measured");
  std::vector<proof::MeasuredRow> rows{mrow("t", "a", 1.25, 0.75, 0.1, 2.5)};
  rows[0].deck = "decks/t.step.sp";
  rows[0].deck_sha256 = std::string(64, 'b');
  rows[0].sp_sha256 = std::string(64, 'c');
  rows.push_back(rows[0]);
  rows[1].sink = "b";
  rows[1].status = "ngspice: Warning: 'r4 n3 s1' is not a valid resistor instance line, ignored!";
  proof::write_measured_csv(dir.path + "/m.csv", rows);
  const auto back = proof::read_measured_csv(dir.path + "/m.csv");
  ASSERT_EQ(back.size(), 2u);
  EXPECT_DOUBLE_EQ(back[0].m1_ps, 1.25);
  EXPECT_DOUBLE_EQ(back[0].m2_ps2, 1.0);
  EXPECT_DOUBLE_EQ(back[0].t_r_ps, 0.75 / 1000);
  EXPECT_EQ(back[0].deck_sha256, rows[0].deck_sha256);
  EXPECT_EQ(back[1].status, "ngspice: Warning: 'r4 n3 s1' is not a valid resistor instance line; ignored!");
}

TEST(ProofInputs, RowsWhoseInputsChangedOrAreAbsentAreRefused) {
  test::ScratchDir dir("inputs");
  std::filesystem::create_directories(dir.path + "/cases");
  std::filesystem::create_directories(dir.path + "/run/decks");
  const std::string sp = "R1 in s1 100\nC1 s1 0 1f\n", deck = ".include x.sp\n";
  for (const char* tree : {"a", "b", "c", "d"}) {
    test::write_temp(dir.path + "/cases", std::string(tree) + ".sp", sp);
    test::write_temp(dir.path + "/run/decks", std::string(tree) + ".step.sp", deck);
  }
  std::vector<proof::MeasuredRow> rows;
  for (const char* tree : {"a", "b", "c", "d", "e"}) {
    auto r = mrow(tree, "s1", 1, 0.5);
    r.deck = std::string("decks/") + tree + ".step.sp";
    r.deck_sha256 = sha256_hex(deck);
    r.sp_sha256 = sha256_hex(sp);
    rows.push_back(r);
  }
  rows.push_back(rows[0]);
  rows.back().status = "failed t50";
  test::write_temp(dir.path + "/cases", "b.sp", "R1 in s1 1e15\nC1 s1 0 1f\n");
  std::filesystem::remove(dir.path + "/run/decks/c.step.sp");
  test::write_temp(dir.path + "/run/decks", "d.step.sp", ".include y.sp\n");
  proof::refuse_changed_inputs(rows, dir.path + "/cases", dir.path + "/run");
  EXPECT_EQ(rows[0].status, "ok");
  EXPECT_EQ(rows[1].status, "its NAME.sp " + dir.path + "/cases/b.sp changed since it was measured");
  EXPECT_EQ(rows[1].m1_ps, 0);
  EXPECT_EQ(rows[2].status, "its deck " + dir.path + "/run/decks/c.step.sp is absent");
  EXPECT_EQ(rows[3].status, "its deck " + dir.path + "/run/decks/d.step.sp changed since it ran");
  EXPECT_EQ(rows[4].status, "its NAME.sp " + dir.path + "/cases/e.sp is absent");
  EXPECT_EQ(rows[5].status, "failed t50");
}
