// Tests of the tree deck
#include <gtest/gtest.h>

#include <cmath>
#include <regex>

#include "char/arcs.hpp"
#include "char/catalogue.hpp"
#include "rc/elmore.hpp"
#include "rc/spef.hpp"
#include "spice/deck.hpp"
#include "study/sta_views.hpp"
#include "study/tree_sim.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

using namespace tla;

namespace {

chr::Thresholds thresholds() {
  chr::Thresholds th;
  th.vdd = 0.7;
  th.temp = 25;
  return th;
}

std::map<std::string, double> good_figures(const rc::Tree& tree) {
  std::map<std::string, double> f = {{"points", 900},        {"t_last", 1e-8},     {"delay_1", 60e-12}, {"transition_1", 30e-12},
                                     {"before_1", 0.0},      {"after_1", 0.7},     {"delay_2", 65e-12}, {"transition_2", 28e-12},
                                     {"before_2", 0.7},      {"after_2", 0.0}};
  for (size_t i = 1; i <= tree.sinks().size(); ++i) {
    const std::string s = "_s" + std::to_string(i);
    f["delay_1" + s] = (60 + i) * 1e-12;
    f["before_1" + s] = 0.001;
    f["after_1" + s] = 0.699;
    f["delay_2" + s] = (65 + i) * 1e-12;
    f["before_2" + s] = 0.699;
    f["after_2" + s] = 0.001;
  }
  return f;
}

}  // namespace

TEST(AuditTreeDeck, FillsTheArcDeckWithTheTree) {
  const auto cat = test::catalogue();
  const auto& cell = cat.cell("DFFHQNx2_ASAP7_75t_R");
  const auto tree = rc::read_spef(study::cell_spef(test::committed("unbal_17_s3"), "QN"), "t.spef").at(0);
  const auto plan = chr::plan_arc(cell, cell.arcs[0], cell.arcs[0].side_states[0], thresholds(), 80, 100);
  const std::string deck = study::tree_deck(spice::read_template(test::source_dir() + "/decks/audit_tree.sp"), plan, cell, thresholds(),
                                            "models.pm", "cell.sp", study::tree_pacing(plan, 1, 100), tree);
  EXPECT_NE(deck.find(".subckt rc_tree in s1 s2"), std::string::npos);
  EXPECT_NE(deck.find("Xtree QN sink_s1 sink_s2 rc_tree"), std::string::npos);
  EXPECT_NE(deck.find("R7 n6 s1 12.5311"), std::string::npos);
  EXPECT_NE(deck.find("Cl_s2 s2 0 2f"), std::string::npos);
  EXPECT_NE(deck.find("meas tran delay_2_s2 trig v(CLK) val=0.35"), std::string::npos);
  EXPECT_NE(deck.find("* no pacing"), std::string::npos);
  EXPECT_EQ(deck.find('{'), std::string::npos);
  EXPECT_EQ(study::tree_figures(tree).size(), 8u + 2 * 2 * 3);
}

TEST(AuditTreeDeck, PacesASlowTreeAroundEveryInputEdge) {
  const auto cat = test::catalogue();
  const auto& cell = cat.cell("DFFHQNx2_ASAP7_75t_R");
  const auto plan = chr::plan_arc(cell, cell.arcs[0], cell.arcs[0].side_states[0], thresholds(), 10, 1000);
  // Just at and just past 100 ps of T_D,max
  EXPECT_TRUE(study::tree_pacing(plan, 100, 500).windows.empty());
  const auto p = study::tree_pacing(plan, 100.5, 500);
  EXPECT_DOUBLE_EQ(p.tmax_ps, 2.01);
  ASSERT_FALSE(p.windows.empty());
  for (size_t i = 0; i < p.windows.size(); ++i) {
    EXPECT_LT(p.windows[i].first, p.windows[i].second);
    if (i) {
      EXPECT_GT(p.windows[i].first, p.windows[i - 1].second);
    }
  }
  EXPECT_DOUBLE_EQ(p.windows.front().first, 0);
  EXPECT_LE(p.windows.back().second, plan.tstop_ps);
  // Every edge of every input lies inside a window
  for (const auto& [pin, w] : plan.inputs)
    for (const auto& point : w.points) {
      bool inside = false;
      for (const auto& [from, to] : p.windows) inside = inside || (point.first >= from && point.first < to);
      EXPECT_TRUE(inside) << pin << " at " << point.first;
    }
  const auto tree = rc::read_spef(study::cell_spef(test::committed("chain_03"), "QN"), "t.spef").at(0);
  const std::string deck = study::tree_deck(spice::read_template(test::source_dir() + "/decks/audit_tree.sp"), plan, cell, thresholds(),
                                            "models.pm", "cell.sp", p, tree);
  EXPECT_NE(deck.find("Vpace pace 0 PWL(0p 0 2p 1 4p 0"), std::string::npos);
  EXPECT_NE(deck.find(" 0 2.01p uic"), std::string::npos);
}

// The inputs hold still at the cut: the write before it is untouched, everything after moves by the delay, and
// no ramp is stretched.
TEST(AuditTreeDeck, HoldsTheInputsBeforeTheFirstEdge) {
  const auto cat = test::catalogue();
  const auto& cell = cat.cell("DFFHQNx2_ASAP7_75t_R");
  const auto plan = chr::plan_arc(cell, cell.arcs[0], cell.arcs[0].side_states[0], thresholds(), 80, 10);
  const double cut = chr::written_by_ps();
  const auto held = study::delay_first_event(plan, cut, 2500);
  EXPECT_DOUBLE_EQ(held.events[0].t_ps, plan.events[0].t_ps + 2500);
  EXPECT_DOUBLE_EQ(held.events[1].end_ps, plan.events[1].end_ps + 2500);
  EXPECT_DOUBLE_EQ(held.tstop_ps, plan.tstop_ps + 2500);
  for (const auto& [pin, w] : plan.inputs) {
    const auto& h = held.inputs.at(pin).points;
    // Each ramp of the plan appears once, before the cut as it was and after it 2500 ps later
    std::vector<std::pair<double, double>> ramps, moved;
    for (size_t i = 0; i + 1 < w.points.size(); ++i)
      if (w.points[i].second != w.points[i + 1].second)
        ramps.emplace_back(w.points[i].first + (w.points[i].first < cut ? 0 : 2500), w.points[i + 1].first - w.points[i].first);
    for (size_t i = 0; i + 1 < h.size(); ++i) {
      EXPECT_LT(h[i].first, h[i + 1].first) << pin;
      if (h[i].second != h[i + 1].second) moved.emplace_back(h[i].first, h[i + 1].first - h[i].first);
    }
    ASSERT_EQ(moved.size(), ramps.size()) << pin;
    for (size_t i = 0; i < ramps.size(); ++i) {
      EXPECT_NEAR(moved[i].first, ramps[i].first, 1e-9) << pin;
      EXPECT_NEAR(moved[i].second, ramps[i].second, 1e-9) << pin;
    }
  }
  // Inside the write's first clock ramp (20 to 30 ps), and at the first measured edge
  EXPECT_THROW(study::delay_first_event(plan, 25, 100), InputError);
  EXPECT_THROW(study::delay_first_event(plan, plan.events[0].t_ps, 100), InputError);
}

TEST(AuditTreeDeck, SettlesTheSlowestSink) {
  // The allowance covers what C_total needs plus six T_D,max, and not much more
  const double load = study::settle_load_ff(50, 100, 1000);
  EXPECT_GE(chr::settle_ps(load), chr::settle_ps(50) + 6000);
  EXPECT_LE(chr::settle_ps(load), chr::settle_ps(50) + 6000 + 1e-6);
  EXPECT_DOUBLE_EQ(study::settle_load_ff(50, 0, 0), 50);
  // A slow output transition (a weak cell past its max_capacitance) takes over from C_total: four of them
  const double slow = study::settle_load_ff(50, 1000, 1000);
  EXPECT_NEAR(chr::settle_ps(slow), 4000 + 6000, 1e-6);
}

TEST(AuditTreeResult, ReadsEverySinkAndRefusesAnUnsettledOne) {
  const auto cat = test::catalogue();
  const auto& cell = cat.cell("DFFHQNx2_ASAP7_75t_R");
  const auto plan = chr::plan_arc(cell, cell.arcs[0], cell.arcs[0].side_states[0], thresholds(), 80, 100);
  const auto tree = test::committed("bal2_07");
  auto f = good_figures(tree);
  const auto r = study::tree_result(f, plan, thresholds(), tree);
  EXPECT_EQ(r.events[0].edge, "rise");
  EXPECT_DOUBLE_EQ(r.events[0].driver_ps, 60);
  EXPECT_NEAR(r.events[1].sink_ps.at(3), 69, 1e-9);
  f["after_2_s3"] = 0.02;  // just past 2% of 0.7 V
  try {
    study::tree_result(f, plan, thresholds(), tree);
    FAIL();
  } catch (const RunError& e) {
    EXPECT_NE(std::string(e.what()).find("sink s3, event 2: the sink had not settled"), std::string::npos) << e.what();
  }
  f = good_figures(tree);
  f["before_1_s2"] = 0.071;  // just past 10% of 0.7 V
  EXPECT_THROW(study::tree_result(f, plan, thresholds(), tree), RunError);
  f = good_figures(tree);
  f.erase("delay_1_s4");
  EXPECT_THROW(study::tree_result(f, plan, thresholds(), tree), RunError);
}

// A sink whose name is no SPICE node keeps the proof's escaped node behind sink_.
TEST(AuditTreeDeck, NamesEachSinkByItsSpiceNode) {
  auto tree = test::with_driver("t");
  test::add(tree, "s[1]", 0, 10, 1, 1, true);
  test::add(tree, "s1", 0, 10, 1, 1, true);
  EXPECT_EQ(study::sink_nodes(tree), (std::vector<std::string>{"sink_p__s_5b1_5d", "sink_s1"}));
  EXPECT_NE(study::tree_subckt(tree).find(".subckt rc_tree in p__s_5b1_5d s1"), std::string::npos);
}

// With a wire file the deck carries the transfer part on the driver pin and measures each port beside its sink
// (slews too when asked); with the pi load it measures the ports alone. A pi load without a wire file is refused.
TEST(AuditTreeDeck, CarriesTheTransferPartAndThePiLoad) {
  const auto cat = test::catalogue();
  const auto& cell = cat.cell("DFFHQNx2_ASAP7_75t_R");
  const auto tree = test::committed("unbal_06_n1");
  const auto plan = chr::plan_arc(cell, cell.arcs[0], cell.arcs[0].side_states[0], thresholds(), 80, 100);
  const std::string deck_template = spice::read_template(test::source_dir() + "/decks/audit_tree.sp");
  const auto deck = [&](const study::DeckLoad& load) {
    return study::tree_deck(deck_template, plan, cell, thresholds(), "models.pm", "cell.sp", study::tree_pacing(plan, 1, 100), tree, load);
  };
  EXPECT_EQ(study::played_nodes(tree), (std::vector<std::string>{"played_s2", "played_s1"}));

  // Run 1
  study::DeckLoad full;
  full.wire_file = "/w/unbal_06_n1.sp";
  full.slews = true;
  std::string text = deck(full);
  EXPECT_TRUE(test::has(text, "Xtree QN sink_s2 sink_s1 rc_tree"));
  EXPECT_TRUE(test::has(text, ".include /w/unbal_06_n1.sp\nXtransfer QN played_s2 played_s1 unbal_06_n1_transfer"));
  EXPECT_TRUE(test::has(text, "meas tran delay_2_s1 trig v(CLK)"));
  EXPECT_TRUE(test::has(text, "meas tran played_delay_2_s1 trig v(CLK)"));
  EXPECT_TRUE(test::has(text, "meas tran played_slew_1_s1 trig v(played_s2) val=0.07 td=")) << text;
  EXPECT_EQ(study::tree_figures(tree, full).size(), 8u + 2 * 2 * 8);

  // Run 2
  study::DeckLoad pi = full;
  pi.pi = true;
  text = deck(pi);
  EXPECT_FALSE(test::has(text, "Xtree"));
  EXPECT_FALSE(test::has(text, "meas tran delay_1_s1 "));
  EXPECT_TRUE(test::has(text, "Xpi QN unbal_06_n1_pi"));
  EXPECT_TRUE(test::has(text, "meas tran played_after_2_s1 find v(played_s2)"));
  EXPECT_EQ(study::tree_figures(tree, pi).size(), 8u + 2 * 2 * 4);

  // Without a transfer part, and a pi load without a file
  EXPECT_FALSE(test::has(deck({}), "Xtransfer"));
  EXPECT_FALSE(test::has(deck({}), "meas tran played_"));
  study::DeckLoad bare;
  bare.pi = true;
  EXPECT_THROW(deck(bare), InputError);
}

// A port is read as a sink is: its arrival and slew, and an unsettled port refused by name.
TEST(AuditTreeResult, ReadsEachPortAndRefusesAnUnsettledOne) {
  const auto cat = test::catalogue();
  const auto& cell = cat.cell("DFFHQNx2_ASAP7_75t_R");
  const auto plan = chr::plan_arc(cell, cell.arcs[0], cell.arcs[0].side_states[0], thresholds(), 80, 100);
  const auto tree = test::committed("unbal_06_n1");
  study::DeckLoad pi;
  pi.pi = true;
  pi.wire_file = "w.sp";
  pi.slews = true;
  auto f = good_figures(tree);
  for (const char* k : {"1", "2"}) {
    for (const char* s : {"_s1", "_s2"}) {
      const std::string n = std::string("_") + k + s;
      f["played_delay" + n] = f.at("delay" + n) + 1e-12;
      f["played_slew" + n] = 30e-12;
      f["played_before" + n] = f.at("before" + n);
      f["played_after" + n] = f.at("after" + n);
      f.erase("delay" + n);
      f.erase("before" + n);
      f.erase("after" + n);
    }
  }
  const auto r = study::tree_result(f, plan, thresholds(), tree, pi);
  EXPECT_TRUE(r.events[0].sink_ps.empty());
  EXPECT_NEAR(r.events[0].played_ps.at(1), 63, 1e-9);
  EXPECT_NEAR(r.events[1].played_slew_ps.at(0), 30, 1e-9);
  EXPECT_NEAR(r.events[0].driver_slew_ps, 30, 1e-9);
  f["played_after_1_s2"] = 0.68;  // just past 2% of 0.7 V
  try {
    study::tree_result(f, plan, thresholds(), tree, pi);
    FAIL();
  } catch (const RunError& e) {
    EXPECT_TRUE(test::has(e.what(), "model port of sink s1, event 1: the model port of sink had not settled")) << e.what();
  }
  f["played_after_1_s2"] = 0.699;
  f.erase("played_slew_2_s1");
  EXPECT_THROW(study::tree_result(f, plan, thresholds(), tree, pi), RunError);
}
