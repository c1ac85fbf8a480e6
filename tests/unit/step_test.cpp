// Tests of the step deck
#include <gtest/gtest.h>

#include <cmath>

#include "spice/deck.hpp"
#include "proof/step.hpp"
#include "test_util.hpp"
#include "util/error.hpp"

using namespace tla;

namespace {
std::string templates(const std::string& name) { return spice::read_template(test::source_dir() + "/decks/" + name); }
size_t count(const std::string& text, const std::string& what) {
  size_t n = 0;
  for (size_t at = text.find(what); at != std::string::npos; at = text.find(what, at + 1)) ++n;
  return n;
}
}  // namespace

TEST(Stages, OneStageUpToTheSpanAndEqualLogSpansBeyond) {
  const auto one = proof::plan_stages(1e-3, 1e3, 6);  // exactly 6 decades
  ASSERT_EQ(one.size(), 1u);
  EXPECT_EQ(one[0].from_ps, 0);
  EXPECT_EQ(one[0].to_ps, 1e3);
  const auto two = proof::plan_stages(1e-3, 1.0001e3, 6);  // just past
  ASSERT_EQ(two.size(), 2u);
  EXPECT_NEAR(two[0].to_ps, 1e-3 * std::pow(10.0, std::log10(1.0001e6) / 2), 1e-12);
  EXPECT_EQ(two[1].from_ps, two[0].to_ps);
  EXPECT_EQ(two[1].to_ps, 1.0001e3);  // the last stage ends at tstop itself
  const auto wide = proof::plan_stages(3.76e-8, 25 * 38230.7, 6);  // a spread of 1e9: 13.4 decades
  ASSERT_EQ(wide.size(), 3u);
  for (size_t k = 1; k < wide.size(); ++k) {
    EXPECT_EQ(wide[k].from_ps, wide[k - 1].to_ps);
    EXPECT_LE(std::log10(wide[k].to_ps / wide[k].from_ps), 6.0);
  }
}

TEST(Stages, RefusesNoSpan) {
  EXPECT_THROW(proof::plan_stages(0, 1, 6), RunError);
  EXPECT_THROW(proof::plan_stages(1, 1, 6), RunError);
  EXPECT_THROW(proof::plan_stages(1e-3, 1, 0), RunError);
}

TEST(Stages, ScansCapacitorsAndPassesOverBrokenLines) {
  const auto c = proof::scan_capacitors("* tree\nR1 in n1 100\nC1 N1 0 1f\nCl_s1 s1 0 2f\nC9 n2\nc3 n1 n2 1e-15\n");
  ASSERT_EQ(c.size(), 3u);
  EXPECT_EQ(c[0].name, "c1");
  EXPECT_EQ(c[0].node_a, "n1");
  EXPECT_EQ(c[1].name, "cl_s1");
  EXPECT_EQ(c[2].node_b, "n2");
}

TEST(StepDeck, OneStageRunsFromRestWithoutHandOver) {
  proof::StepInput in{"t1", "/x/t1.sp", 0.7, 0.002, {{0, 50}}, {"s1", "s2"}, {{"c1", "n1", "0"}}};
  const std::string deck = proof::fill_step_deck(templates("rc_step.sp"), templates("rc_stage.sp"), in, "step", "stage");
  EXPECT_NE(deck.find(".include /x/t1.sp"), std::string::npos);
  EXPECT_NE(deck.find("PWL(0 0.7 2e-15 0)"), std::string::npos);
  EXPECT_NE(deck.find("tran 2e-15 5e-11 0 2.5e-14 \n"), std::string::npos);
  EXPECT_NE(deck.find(".save v(in) v(s1) v(s2)\n"), std::string::npos);  // the sinks alone
  EXPECT_EQ(deck.find("alter"), std::string::npos);
  EXPECT_EQ(deck.find(" uic\n"), std::string::npos);
  EXPECT_EQ(count(deck, "echo \"STAGE t1 1 "), 1u);
  EXPECT_NE(deck.find("echo \"END t1\""), std::string::npos);
}

TEST(StepDeck, LaterStagesStartFromTheVoltagesTheStageBeforeEndedWith) {
  proof::StepInput in{"t2", "/x/t2.sp", 0.7, 1e-6, {{0, 1}, {1, 1e6}}, {"s1"},
                      {{"c1", "n1", "0"}, {"cl_s1", "s1", "0"}, {"c3", "n1", "n2"}}};
  const std::string deck = proof::fill_step_deck(templates("rc_step.sp"), templates("rc_stage.sp"), in, "step", "stage");
  EXPECT_NE(deck.find(".save v(in) v(s1) v(n1) v(n2)\n"), std::string::npos);
  EXPECT_NE(deck.find("alter @vdrv[pwl] = [ 0 0 1 0 ]\n"), std::string::npos);
  EXPECT_NE(deck.find("alter @c1[ic] = v(n1)[length(time) - 1]\n"), std::string::npos);
  EXPECT_NE(deck.find("alter @cl_s1[ic] = v(s1)[length(time) - 1]\n"), std::string::npos);
  EXPECT_NE(deck.find("alter @c3[ic] = v(n1)[length(time) - 1] - v(n2)[length(time) - 1]\n"), std::string::npos);
  // Stage 2 spans 1 to 1e6 ps on its own clock, from 1/1000 of the elapsed time, with uic.
  EXPECT_NE(deck.find("tran 1e-15 9.99999e-07 0 4.999995e-10 uic\n"), std::string::npos);
  EXPECT_EQ(count(deck, "alter @"), 4u);
  EXPECT_LT(deck.find("echo \"STAGE t2 1 "), deck.find("alter @c1"));
  EXPECT_LT(deck.find("alter @c1"), deck.find("echo \"STAGE t2 2 "));
}

TEST(StepDeck, RefusesATemplateThatLacksAValueOrNoStage) {
  proof::StepInput in{"t1", "/x/t1.sp", 0.7, 0.002, {{0, 50}}, {"s1"}, {}};
  EXPECT_THROW(proof::fill_step_deck("{tree} {unknown}", templates("rc_stage.sp"), in, "step", "stage"), InputError);
  in.stages.clear();
  EXPECT_THROW(proof::fill_step_deck(templates("rc_step.sp"), templates("rc_stage.sp"), in, "step", "stage"), RunError);
}
