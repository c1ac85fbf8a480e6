// The study's own computations: P1 by hand, the views OpenSTA reads held to the committed trees, OpenSTA's log,
// the tree deck and its figures, and the findings' error, sign, part, worst, rank agreement and file.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <regex>

#include "study/findings.hpp"
#include "study/predict.hpp"
#include "study/sta_views.hpp"
#include "study/tree_sim.hpp"
#include "char/catalogue.hpp"
#include "liberty/reader.hpp"
#include "rc/elmore.hpp"
#include "rc/spef.hpp"
#include "report/histogram.hpp"
#include "scratch_dir.hpp"
#include "spice/deck.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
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

study::Finding finding(double arrival, double driver, double simulated, double simulated_driver) {
  study::Finding f;
  f.cell = "C";
  f.arc = "CLK-QN";
  f.edge = "rise";
  f.tree = "t";
  f.family = "chain";
  f.sink = "s1";
  f.slew_ps = 10;
  f.predictor = "P1";
  f.arrival_ps = arrival;
  f.driver_ps = driver;
  f.simulated_ps = simulated;
  f.simulated_driver_ps = simulated_driver;
  f.side_state = "D";
  f.c_total_ff = 10;
  f.max_capacitance_ff = 92.16;
  return f;
}

}  // namespace

// P1 by hand at DFFHQNx2, chain_03, 10 ps, rising QN. C_total = 1.10586734476 + 1.95153149644 + 0.845664151681 +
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

// The SPEF rewritten for each output pin of the catalogue holds every committed tree's *CAP and *RES.
TEST(AuditViews, RewrittenSpefHoldsTheCommittedTrees) {
  std::set<std::string> pins;
  for (const auto& cell : test::catalogue().cells)
    for (const auto& arc : cell.arcs) pins.insert(arc.pin);
  ASSERT_EQ(pins, (std::set<std::string>{"GCLK", "Q", "QN"}));
  int trees = 0;
  for (const auto& name : test::committed_trees()) {
    const auto tree = test::committed(name);
    for (const auto& pin : pins) {
      const std::string text = study::cell_spef(tree, pin);
      EXPECT_NE(text.find("*I u1:" + pin + " O"), std::string::npos);
      const auto back = rc::read_spef(text, name + ".spef").at(0);
      EXPECT_NO_THROW(study::check_same_rc(tree, back, "u1:" + pin)) << name;
      EXPECT_DOUBLE_EQ(back.c_total_ff(), tree.c_total_ff());
    }
    ++trees;
  }
  EXPECT_GE(trees, 40);
}

TEST(AuditViews, RefusesATreeThatDiffers) {
  const auto tree = test::committed("unbal_17_s3");
  const std::string text = study::cell_spef(tree, "QN");
  const auto changed = [&](const std::string& from, const std::string& to) {
    std::string t = text;
    t.replace(t.find(from), from.size(), to);
    return rc::read_spef(t, "changed.spef").at(0);
  };
  EXPECT_THROW(study::check_same_rc(tree, changed("7 unbal_17_s3:6 3.764355", "7 unbal_17_s3:6 3.764356"), "u1:QN"), InputError);
  EXPECT_THROW(study::check_same_rc(tree, changed("7 unbal_17_s3:6 s1 12.5311", "7 unbal_17_s3:6 s1 12.5312"), "u1:QN"), InputError);
  EXPECT_THROW(study::check_same_rc(tree, changed("*P s2 O *L 2", "*P s2 O *L 2.5"), "u1:QN"), InputError);
  EXPECT_THROW(study::check_same_rc(tree, rc::read_spef(text, "x.spef").at(0), "u1:Q"), InputError);
}

TEST(AuditViews, VerilogNamesTheCellAndEverySink) {
  const auto cat = test::catalogue();
  const auto& cell = cat.cell("SDFHx1_ASAP7_75t_R");
  const std::string v = study::cell_verilog(test::committed("bal2_07"), cell, "QN");
  EXPECT_NE(v.find("module bal2_07 (CLK, SE, D, SI, s1, s2, s3, s4);"), std::string::npos) << v;
  EXPECT_NE(v.find("SDFHx1_ASAP7_75t_R u1 (.CLK(CLK), .SE(SE), .D(D), .SI(SI), .QN(bal2_07));"), std::string::npos) << v;
  EXPECT_NE(v.find("assign s4 = bal2_07;"), std::string::npos);
  auto tree = test::committed("chain_03");
  tree.nodes.back().name = "CLK";
  EXPECT_THROW(study::cell_verilog(tree, cell, "QN"), InputError);
  EXPECT_EQ(study::clock_pin(cell, cell.arcs[0]), "CLK");
}

// A clock pin launches at its own edge; a latch's data pin 1000 ps after the edge that opens the latch.
TEST(AuditViews, LaunchOfEachRelatedPin) {
  const auto cat = test::catalogue();
  const auto check = [&](const std::string& cell, const std::string& related, bool rise, char edge, double delay) {
    for (const auto& arc : cat.cell(cell).arcs)
      if (arc.related_pin == related) {
        const auto l = study::launch(cat.cell(cell), arc, rise);
        EXPECT_EQ(l.clock_edge, edge) << cell << " " << arc.key();
        EXPECT_DOUBLE_EQ(l.delay_ps, delay) << cell << " " << arc.key();
        return;
      }
    ADD_FAILURE() << cell << " has no arc from " << related;
  };
  check("DFFHQNx2_ASAP7_75t_R", "CLK", true, '^', 0);
  check("DFFLQx4_ASAP7_75t_R", "CLK", false, 'v', 0);
  check("ICGx3_ASAP7_75t_R", "CLK", false, 'v', 0);
  check("DHLx2_ASAP7_75t_R", "D", false, '^', 1000);
  check("DLLx1_ASAP7_75t_R", "D", true, 'v', 1000);
}

namespace {

const std::string kLog =
    "OpenSTA 3.1.0\n"
    "tla_clock rise 0 fall 5000\n"
    "tla_net\n"
    "Net t\n Pin capacitance: 2.300000\n Wire capacitance: 55.509632\n Total capacitance: 57.809632\n"
    "tla_arrival u1/QN\n(clk ^) r 94.928688:94.928688 f 97.921425:97.921425\n"
    "tla_arrival s1\n(clk ^) r 309.092773:309.092773 f ---:---\n(clk v) r ---:--- f 5307.421509:5307.421509\n"
    "tla_done\n";

}  // namespace

TEST(AuditStaLog, ReadsArrivalsByClockEdge) {
  const auto r = study::read_sta_log(kLog, "s.log", {"u1/QN", "s1"});
  EXPECT_DOUBLE_EQ(r.wire_ff, 55.509632);
  EXPECT_DOUBLE_EQ(r.total_ff, 57.809632);
  EXPECT_DOUBLE_EQ(r.arrivals.at("u1/QN").at("fall", '^', "x"), 97.921425);
  EXPECT_DOUBLE_EQ(r.arrivals.at("s1").at("rise", '^', "x"), 309.092773);
  // The falling clock edge is at 5000 ps
  EXPECT_NEAR(r.arrivals.at("s1").at("fall", 'v', "x"), 307.421509, 1e-9);
  EXPECT_THROW(r.arrivals.at("s1").at("fall", '^', "x"), InputError);
}

TEST(AuditStaLog, RefusesAWarningAGarbledOrShortLogAtItsLine) {
  // The line of each refusal: -1 when the log is read whole
  const auto refused_at = [](const std::string& text, const std::vector<std::string>& pins) -> long {
    try {
      study::read_sta_log(text, "s.log", pins);
    } catch (const InputError& e) {
      std::cout << "refused: " << e.what() << "\n";
      return e.line();
    }
    return -1;
  };
  EXPECT_EQ(refused_at(kLog, {"u1/QN", "s1"}), -1);
  std::string warned = kLog;
  warned.insert(warned.find("tla_clock"), "Warning 1652: t.spef line 22, pin u1:QN not found.\n");
  EXPECT_EQ(refused_at(warned, {"u1/QN", "s1"}), 2);
  std::string errored = kLog;
  errored.insert(errored.find("tla_done"), "Error: report_arrival: pin s9 not found.\n");
  EXPECT_EQ(refused_at(errored, {"u1/QN", "s1"}), 13);
  // Cut before tla_done: refused at the last line read
  EXPECT_EQ(refused_at(kLog.substr(0, kLog.find("tla_done")), {"u1/QN", "s1"}), 12);
  EXPECT_EQ(refused_at(std::regex_replace(kLog, std::regex("309.092773:"), "309.09x:"), {"u1/QN", "s1"}), 11);
  EXPECT_EQ(refused_at(std::regex_replace(kLog, std::regex("\\(clk v\\) r"), "(clk v) q"), {"u1/QN", "s1"}), 12);
  EXPECT_EQ(refused_at(std::regex_replace(kLog, std::regex("fall 5000"), "fall 5OOO"), {"u1/QN", "s1"}), 2);
  EXPECT_EQ(refused_at(std::regex_replace(kLog, std::regex("Wire capacitance: 55.509632"), "Wire capacitance: 55.5x"), {"u1/QN", "s1"}), 6);
  // What is missing from the whole log has no line of its own
  EXPECT_EQ(refused_at(std::regex_replace(kLog, std::regex(" Total capacitance.*\n"), ""), {"u1/QN", "s1"}), 0);
  EXPECT_EQ(refused_at(std::regex_replace(kLog, std::regex("tla_clock.*\n"), ""), {"u1/QN", "s1"}), 0);
  EXPECT_EQ(refused_at(kLog, {"u1/QN", "s1", "s2"}), 0);
}

// The session script sets the calculator before read_spef (a later switch kept the old results) and reads no
// SDF (an annotated INTERCONNECT would stand in for OpenSTA's own wire delay).
TEST(AuditStaLog, SessionScriptSetsTheCalculatorFirstAndReadsNoSdf) {
  std::ifstream in(test::source_dir() + "/sta/audit_tree.tcl");
  std::vector<std::string> commands;
  for (std::string line; std::getline(in, line);)
    if (!line.empty() && line[0] != '#' && line[0] != ' ') commands.push_back(line.substr(0, line.find(' ')));
  const auto at = [&](const std::string& c) { return std::find(commands.begin(), commands.end(), c) - commands.begin(); };
  ASSERT_LT(at("read_spef"), static_cast<long>(commands.size()));
  EXPECT_LT(at("set_delay_calculator"), at("read_spef"));
  EXPECT_EQ(at("read_sdf"), static_cast<long>(commands.size()));
}

TEST(AuditStaLog, HoldsTheLoadToTheTree) {
  const auto tree = test::committed("unbal_17_s3");
  auto r = study::read_sta_log(kLog, "s.log", {"s1"});
  r.total_ff = tree.c_total_ff();
  r.wire_ff = tree.c_wire_total_ff();
  EXPECT_NO_THROW(study::check_sta_load(r, tree, "t"));
  // A load without the sink pins (OpenSTA took none from the SPEF's *L) is refused
  r.total_ff = tree.c_wire_total_ff();
  EXPECT_THROW(study::check_sta_load(r, tree, "t"), RunError);
}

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

// Sign and part with unequal parts in both orders, and with parts of opposite sign.
TEST(AuditFindings, SignAndPart) {
  // Driver part -7 ps, wire part -3 ps: 10 ps early
  auto f = finding(90, 45, 100, 52);
  EXPECT_DOUBLE_EQ(f.error_ps(), -10);
  EXPECT_DOUBLE_EQ(f.error_pct(), -10);
  EXPECT_EQ(f.sign(), "optimistic");
  EXPECT_EQ(f.part(), "driver");
  // Driver part -3 ps, wire part -7 ps
  f = finding(90, 49, 100, 52);
  EXPECT_EQ(f.sign(), "optimistic");
  EXPECT_EQ(f.part(), "wire");
  // Driver +8, wire -3: late by 5, the driver carries it; and the other way round
  f = finding(105, 60, 100, 52);
  EXPECT_EQ(f.sign(), "pessimistic");
  EXPECT_EQ(f.part(), "driver");
  f = finding(105, 49, 100, 52);
  EXPECT_DOUBLE_EQ(f.wire_error_ps(), 8);
  EXPECT_EQ(f.part(), "wire");
  EXPECT_EQ(finding(100, 52, 100, 52).sign(), "exact");
  EXPECT_EQ(finding(110, 57, 100, 52).part(), "even");
}

TEST(AuditFindings, BoundAndMaxCapacitanceJustPastTheLimit) {
  EXPECT_TRUE(finding(110, 60, 100, 50).holds());
  EXPECT_FALSE(finding(110.001, 60, 100, 50).holds());
  EXPECT_TRUE(finding(90, 40, 100, 50).holds());
  EXPECT_FALSE(finding(89.999, 40, 100, 50).holds());
  auto f = finding(100, 50, 100, 50);
  f.c_total_ff = 92.16;
  EXPECT_FALSE(f.over_max_cap());
  f.c_total_ff = 92.1601;
  EXPECT_TRUE(f.over_max_cap());
}

TEST(AuditFindings, WorstInBothOrders) {
  const auto a = finding(112, 50, 100, 50), b = finding(85, 50, 100, 50);
  EXPECT_DOUBLE_EQ(study::worst({&a, &b}).error_pct(), -15);
  EXPECT_DOUBLE_EQ(study::worst({&b, &a}).error_pct(), -15);
  const auto c = finding(115, 50, 100, 50);
  EXPECT_EQ(&study::worst({&b, &c}), &b);
  EXPECT_EQ(&study::worst({&c, &b}), &c);
  EXPECT_THROW(study::worst({}), InputError);
}

// Spearman's rho by hand. x = 10 20 20 40 50 ranks 1 2.5 2.5 4 5; y = 1 3 2 5 4 ranks 1 3 2 5 4. About the mean
// rank 3: dx = -2 -0.5 -0.5 1 2, dy = -2 0 -1 2 1; sum dx*dy = 4 + 0 + 0.5 + 2 + 2 = 8.5, sum dx^2 = 9.5,
// sum dy^2 = 10: rho = 8.5 / sqrt(95). With y = 1 3 3 5 4 (ranks 1 2.5 2.5 5 4): dy = -2 -0.5 -0.5 2 1,
// sum dx*dy = 4 + 0.25 + 0.25 + 2 + 2 = 8.5, sum dy^2 = 9.5: rho = 8.5 / 9.5.
TEST(AuditFindings, SpearmanByHandWithTies) {
  EXPECT_NEAR(study::spearman({10, 20, 20, 40, 50}, {1, 3, 2, 5, 4}), 8.5 / std::sqrt(95.0), 1e-12);
  EXPECT_NEAR(study::spearman({10, 20, 20, 40, 50}, {1, 3, 3, 5, 4}), 8.5 / 9.5, 1e-12);
  EXPECT_NEAR(study::spearman({1, 2, 3}, {30, 20, 10}), -1, 1e-12);
  EXPECT_NEAR(study::spearman({1, 2, 3}, {1, 20, 300}), 1, 1e-12);
  EXPECT_THROW(study::spearman({1, 1, 1}, {1, 2, 3}), InputError);
  EXPECT_THROW(study::spearman({1}, {1}), InputError);
}

namespace {

std::vector<study::Finding> small_study() {
  std::vector<study::Finding> out;
  for (const auto& p : study::kPredictors) {
    // Tree "good" holds everywhere; tree "bad" misses by 20% at s2 under every predictor
    for (const auto& [tree, sink, arrival] : std::vector<std::tuple<std::string, std::string, double>>{
             {"good", "s1", 101}, {"good", "s2", 151}, {"bad", "s1", 203}, {"bad", "s2", 360}}) {
      auto f = finding(arrival, 50, tree == "good" ? arrival - 1 : sink == "s1" ? 200 : 300, 50);
      f.tree = tree;
      f.sink = sink;
      f.predictor = p.name;
      out.push_back(f);
    }
  }
  return out;
}

}  // namespace

TEST(AuditFindings, FileRoundTripAndRefusals) {
  test::ScratchDir dir("findings");
  study::write_findings(dir.path + "/f.csv", small_study());
  const auto back = study::read_findings(dir.path + "/f.csv");
  ASSERT_EQ(back.size(), small_study().size());
  EXPECT_DOUBLE_EQ(back[3].error_pct(), 20);
  EXPECT_EQ(back[3].part(), "wire");

  std::ifstream in(dir.path + "/f.csv");
  std::stringstream whole;
  whole << in.rdbuf();
  // Edit the rows and write a fresh end line, so that each refusal below is the row check's own
  std::stringstream text;
  text << whole.str().substr(0, whole.str().rfind('\n', whole.str().size() - 2) + 1);
  const auto resealed = [](const std::string& rows) { return with_end_line(rows); };
  const auto bad = [&](const std::string& from, const std::string& to) {
    std::string t = text.str();
    t.replace(t.find(from), from.size(), to);
    test::write_temp(dir.path, "bad.csv", resealed(t));
    EXPECT_THROW(study::read_findings(dir.path + "/bad.csv"), InputError) << from << " -> " << to;
  };
  test::write_temp(dir.path, "resealed.csv", resealed(text.str()));
  EXPECT_EQ(study::read_findings(dir.path + "/resealed.csv").size(), small_study().size());
  bad(",pessimistic,", ",optimistic,");
  bad(",wire,", ",driver,");
  bad(",203,", ",2o3,");
  bad(",no\n", ",yes\n");
  test::write_temp(dir.path, "empty.csv", text.str().substr(0, text.str().find('\n') + 1));
  EXPECT_THROW(study::read_findings(dir.path + "/empty.csv"), InputError);
  EXPECT_THROW(study::read_findings(dir.path + "/absent.csv"), InputError);

  // An unknown predictor and a row given twice are refused at their lines
  const auto refused_at = [&](const std::string& t) -> long {
    test::write_temp(dir.path, "lines.csv", resealed(t));
    try {
      study::read_findings(dir.path + "/lines.csv");
    } catch (const InputError& e) {
      std::cout << "refused: " << e.what() << "\n";
      return e.line();
    }
    return -1;
  };
  std::string unknown = text.str();
  const size_t third = unknown.find('\n', unknown.find('\n', unknown.find('\n') + 1) + 1) + 1;
  const size_t p2 = unknown.find(",P2,", third);
  ASSERT_NE(p2, std::string::npos);
  const long p2_line = 1 + static_cast<long>(std::count(unknown.begin(), unknown.begin() + static_cast<long>(p2), '\n'));
  unknown.replace(p2, 4, ",P9,");
  EXPECT_EQ(refused_at(unknown), p2_line);
  std::string twice = text.str();
  const size_t second_row = twice.find('\n') + 1, third_row = twice.find('\n', second_row) + 1;
  twice.insert(third_row, twice.substr(second_row, third_row - second_row));
  EXPECT_EQ(refused_at(twice), 3);

  // A row removed or added under the old end line is refused at the end line
  const long rows = static_cast<long>(small_study().size());
  std::string removed = whole.str();
  removed.erase(second_row, third_row - second_row);
  test::write_temp(dir.path, "removed.csv", removed);
  EXPECT_THROW(study::read_findings(dir.path + "/removed.csv"), InputError);
  std::string added = whole.str();
  added.insert(third_row, added.substr(second_row, third_row - second_row));
  test::write_temp(dir.path, "added.csv", added);
  try {
    study::read_findings(dir.path + "/added.csv");
    ADD_FAILURE() << "a row added under the end line was read";
  } catch (const InputError& e) {
    EXPECT_EQ(e.line(), rows + 3) << e.what();
  }
}

TEST(AuditReport, NamesTheTreesWhereElmoreBreaks) {
  const auto report = study::audit_report(small_study(), "Made by a test.", "audit");
  const std::string& md = report.markdown;
  std::cout << md;
  EXPECT_NE(md.find("| bad | chain |"), std::string::npos);
  EXPECT_NE(md.find("Elmore breaks on 1 of 2 trees."), std::string::npos);
  // The worst miss of bad/s2 is 360 against 300 ps: +20 % and +60 ps
  EXPECT_NE(md.find("| P2 | chain | 4 | 75.0 % | 4 | 75.0 % | 0 | +20.0 % (+60.0 ps) | pessimistic | wire | C CLK-QN rise, bad/s2, 10 ps |"),
            std::string::npos);
  EXPECT_NE(md.find("| P2 | all | 4 | 75.0 % |"), std::string::npos);
  // Past max_capacitance at the miss: in range, everything holds
  auto over = small_study();
  for (auto& f : over)
    if (f.tree == "bad" && f.sink == "s2") f.c_total_ff = 100;
  EXPECT_NE(study::audit_report(over, "x", "a").markdown.find("| P1 | chain | 4 | 75.0 % | 3 | 100.0 % | 0 | +20.0 % (+60.0 ps) |"),
            std::string::npos);
  EXPECT_NE(md.find("## Rank agreement of wire delays"), std::string::npos);
  auto partial = small_study();
  partial.erase(std::remove_if(partial.begin(), partial.end(), [](const study::Finding& f) { return f.predictor == "arnoldi"; }),
                partial.end());
  EXPECT_THROW(study::audit_report(partial, "x", "a"), InputError);
}

// The good tree is listed where Elmore holds, with its worst misses in % and ps: s2 151 against 150 ps.
TEST(AuditReport, ListsTheTreesWhereElmoreHolds) {
  const std::string md = study::audit_report(small_study(), "x", "audit").markdown;
  const auto holds = md.find("## Trees where Elmore holds");
  ASSERT_NE(holds, std::string::npos);
  EXPECT_NE(md.find("| good | chain | 10.00 | none | 2 | +1.0 % (+1.0 ps) pessimistic, wire (C rise, s1, 10 ps) |", holds), std::string::npos)
      << md.substr(holds);
  EXPECT_NE(md.find("Elmore holds on 1 of 2 trees."), std::string::npos);
  EXPECT_EQ(md.find("| good | chain |", md.find("## Trees where Elmore breaks")), md.find("| good | chain |", holds));
}

// A row per cell, arc and predictor: within 10 %, and the worst miss in % and ps.
TEST(AuditReport, TablePerCellAndArc) {
  auto rows = small_study();
  for (auto& f : rows)
    if (f.tree == "good") f.cell = "D";
  const std::string md = study::audit_report(rows, "x", "audit").markdown;
  EXPECT_NE(md.find("| C | CLK-QN | P1 | 2 | 50.0 % | 0 | +20.0 % (+60.0 ps) | pessimistic | wire | C CLK-QN rise, bad/s2, 10 ps |"),
            std::string::npos)
      << md;
  EXPECT_NE(md.find("| D | CLK-QN | arnoldi | 2 | 100.0 % | 0 | +1.0 % (+1.0 ps) |"), std::string::npos);
}

// One plot per predictor, named by the stem and shown as an image; its counts by hand: every predictor has
// errors of +1/150, +1/100 (0.67 and 1 %, bin 0 to 2.5 %), +1.5 % (203 against 200, same bin) and +20 % (bin 20
// to 22.5 %, its lower edge), so the chain row holds 3 in the eleventh bin and 1 in the nineteenth.
TEST(AuditReport, OnePlotPerPredictorWithClippedEnds) {
  auto rows = small_study();
  rows[0].arrival_ps = 10;  // P1 good/s1: -90 %, clipped into the first bin
  const auto report = study::audit_report(rows, "x", "audit");
  ASSERT_EQ(report.figures.size(), study::kPredictors.size());
  for (const auto& p : study::kPredictors) {
    EXPECT_TRUE(report.figures.count("audit_" + p.name + ".svg")) << p.name;
    EXPECT_NE(report.markdown.find("](audit_" + p.name + ".svg)"), std::string::npos) << p.name;
  }
  std::vector<report::Sample> samples;
  for (const auto& f : rows)
    if (f.predictor == "P2") samples.push_back({f.family, f.error_pct()});
  const auto h = report::make_histogram("x", samples, study::kPlotLowPct, study::kPlotHighPct, study::kPlotBins);
  std::vector<long> expected(20, 0);
  expected[10] = 3;
  expected[18] = 1;
  EXPECT_EQ(h.counts.at(0), expected);
  samples.clear();
  for (const auto& f : rows)
    if (f.predictor == "P1") samples.push_back({f.family, f.error_pct()});
  expected[10] = 2;
  expected[0] = 1;
  EXPECT_EQ(report::make_histogram("x", samples, study::kPlotLowPct, study::kPlotHighPct, study::kPlotBins).counts.at(0), expected);
  EXPECT_NE(report.figures.at("audit_P1.svg").find("clipped end bins: the first holds all below -22.50, the last all from 22.50"),
            std::string::npos);
}

// Arrivals before the driver pin or the input: a kind of their own in the file and the report, kept out of the
// worst misses.
TEST(AuditFindings, AcausalRows) {
  EXPECT_EQ(finding(90, 45, 100, 52).acausal(), "no");
  EXPECT_EQ(finding(45, 45, 100, 52).acausal(), "no");
  EXPECT_EQ(finding(44.999, 45, 100, 52).acausal(), "before_driver");
  EXPECT_EQ(finding(0, 45, 100, 52).acausal(), "before_driver");
  EXPECT_EQ(finding(-0.001, 45, 100, 52).acausal(), "before_input");
  EXPECT_EQ(finding(-0.001, -1, 100, 52).acausal(), "before_input");

  // The -946 % of wide_300_w2 stays out of the worst miss, which is the +20 % of bad/s2
  auto rows = small_study();
  for (auto& f : rows)
    if (f.predictor == "dmp_ceff_two_pole" && f.tree == "good" && f.sink == "s1") f.arrival_ps = -946;
  for (auto& f : rows)
    if (f.predictor == "dmp_ceff_two_pole" && f.tree == "good" && f.sink == "s2") f.arrival_ps = 40;  // driver pin 50
  const auto counts = study::acausal_counts(rows);
  EXPECT_EQ(counts.at("dmp_ceff_two_pole"), 2u);
  EXPECT_EQ(counts.at("P1"), 0u);
  const std::string md = study::audit_report(rows, "x", "audit").markdown;
  EXPECT_NE(md.find("| dmp_ceff_two_pole | all | 4 | 25.0 % | 4 | 25.0 % | 2 | +20.0 % (+60.0 ps) |"), std::string::npos) << md;
  EXPECT_NE(md.find("| dmp_ceff_two_pole | 2 | 1 | 1 | -1046.0 % (-1046.0 ps) | -946.0 | 50.0 | C CLK-QN rise, good/s1, 10 ps |"),
            std::string::npos);
  EXPECT_NE(md.find("| P1 | 0 | 0 | 0 | none |"), std::string::npos);

  // The column is written and held to the arrivals on read
  test::ScratchDir dir("acausal");
  study::write_findings(dir.path + "/f.csv", rows);
  const auto back = study::read_findings(dir.path + "/f.csv");
  EXPECT_EQ(study::acausal_counts(back).at("dmp_ceff_two_pole"), 2u);
  std::string text = read_text_file(dir.path + "/f.csv");
  const auto at = text.find(",before_input,");
  ASSERT_NE(at, std::string::npos);
  text.replace(at, 14, ",no,");
  test::write_temp(dir.path, "bad.csv", text);
  EXPECT_THROW(study::read_findings(dir.path + "/bad.csv"), InputError);
  text = read_text_file(dir.path + "/f.csv");
  text.replace(text.find(",no,"), 4, ",before_driver,");
  test::write_temp(dir.path, "bad.csv", text);
  EXPECT_THROW(study::read_findings(dir.path + "/bad.csv"), InputError);
}

namespace {

// The port's rows of one tree: P1 at ln(2) * T_D, the others as given, ngspice's t50 as given.
std::vector<study::Finding> port_rows(double td, double slew, double t50) {
  std::vector<study::Finding> out;
  for (const auto& p : study::kPredictors) {
    auto f = finding(p.name == "P1" ? std::log(2.0) * td : 0.9 * t50, 0, t50, 0);
    f.cell = study::kPortCell;
    f.arc = "in-sink";
    f.predictor = p.name;
    f.slew_ps = slew;
    f.side_state = "ramp";
    f.max_capacitance_ff = 0;
    out.push_back(f);
  }
  return out;
}

}  // namespace

// The port's section by hand: T_D of 10 ps with t50 of 7.6 ps at 10 ps and 9.5 ps at 80 ps, and a second sink
// whose t50 is past its T_D of 2 ps. At 10 ps the ratios are 0.76 and 1.05: one of two bounded, median 0.905.
TEST(AuditReport, PortSectionByHand) {
  auto rows = small_study();
  for (auto& f : port_rows(10, 10, 7.6)) rows.push_back(f);
  for (auto& f : port_rows(2, 10, 2.1)) rows.push_back(f);
  for (auto& f : port_rows(10, 80, 9.5)) rows.push_back(f);
  // Over T_D by 0.9e-6 and by 1.1e-6 of it: counted past the printed digits only in the second case
  auto at_limit = rows;
  for (auto& f : port_rows(10, 320, 10 * (1 + 0.9e-6))) at_limit.push_back(f);
  for (auto& f : port_rows(20, 320, 20 * (1 + 1.1e-6))) at_limit.push_back(f);
  EXPECT_NE(study::audit_report(at_limit, "x", "a").markdown.find("| 320 | all | 2 | 0.0 % | 1 | 1.000 | 1.000 | 1.000001 |"), std::string::npos);
  const std::string md = study::audit_report(rows, "x", "audit").markdown;
  const auto port = md.find("## The port as a driver");
  ASSERT_NE(port, std::string::npos);
  EXPECT_NE(md.find("| 10 | all | 2 | 50.0 % | 1 | 0.760 | 0.905 | 1.050000 |", port), std::string::npos) << md.substr(port);
  EXPECT_NE(md.find("| 80 | all | 1 | 100.0 % | 0 | 0.950 | 0.950 | 0.950000 |", port), std::string::npos);
  EXPECT_NE(md.find("The median t50 is 0.905 T_D at 10 ps and 0.950 T_D at 80 ps"), std::string::npos);
  // ln(2) * 10 = 6.931 against 9.5 ps: -27.0 % (-2.6 ps)
  EXPECT_NE(md.find("| P1 | 80 | 1 | 0.0 % | -27.0 % (-2.6 ps) | 0 | -27.0 % (-2.6 ps) | optimistic | wire | port in-sink rise, t/s1, 80 ps |"),
            std::string::npos);
  EXPECT_NE(md.find("The port drives 1 trees besides"), std::string::npos);
  // The port stays out of the cells' tables
  EXPECT_NE(md.find("The study covers 1 cells, 1 arcs, 2 trees"), std::string::npos);
  EXPECT_EQ(md.find("| t | chain |"), std::string::npos);
  // A port row has no max_capacitance, so it is never over it
  EXPECT_FALSE(port_rows(10, 10, 7.6)[0].over_max_cap());
}

// The 17-digit tree rewritten for a cell reads back bit-equal, the node of two *CAP lines included; one step of
// the last bit on that node is refused.
TEST(AuditViews, SeventeenDigitTreeReadsBackBitEqual) {
  const auto tree = rc::read_spef_file(test::source_dir() + "/tests/cases/spef/digits17/star_08d.spef").at(0);
  const auto back = rc::read_spef(study::cell_spef(tree, "QN"), "star_08d.spef").at(0);
  EXPECT_NO_THROW(study::check_same_rc(tree, back, "u1:QN"));
  auto moved = back;
  const int k = moved.find("star_08d:1");
  moved.nodes[k].c_wire_ff = std::nextafter(moved.nodes[k].c_wire_ff, 10.0);
  try {
    study::check_same_rc(tree, moved, "u1:QN");
    FAIL();
  } catch (const InputError& e) {
    EXPECT_NE(std::string(e.what()).find("node star_08d:1: *CAP 2.9930120302467587 against 2.993012030246758"), std::string::npos)
        << e.what();
  }
  moved = back;
  moved.nodes.back().r_parent_ohm = std::nextafter(moved.nodes.back().r_parent_ohm, 0.0);
  EXPECT_THROW(study::check_same_rc(tree, moved, "u1:QN"), InputError);
}

// OpenSTA's float sum of n values: within (n + 2) * 2^-24 of the exact sum and half of the ninth decimal, just
// inside and just past on both sides. The tree refused at 1.706155 against 1.70615733553 fF (1.4 ppm) is inside
// the bound from 21 values on.
TEST(AuditStaLog, FloatSumBoundJustInsideAndPast) {
  const double exact = 1.70615733553, unit = std::ldexp(1.0, -24);
  for (size_t n : {1u, 10u, 40u}) {
    const double bound = (n + 2) * unit * exact + 0.5e-9;
    for (double side : {1.0, -1.0}) {
      EXPECT_TRUE(study::float_sum_near(exact + side * bound * (1 - 1e-9), exact, n)) << n << " " << side;
      EXPECT_FALSE(study::float_sum_near(exact + side * bound * (1 + 1e-6), exact, n)) << n << " " << side;
    }
  }
  // 2.3355e-6 fF off: 23 * 2^-24 * 1.70616 fF + 0.5e-9 = 2.3396e-6 covers it, 22 * 2^-24 * 1.70616 fF does not
  EXPECT_FALSE(study::float_sum_near(1.706155, exact, 20));
  EXPECT_TRUE(study::float_sum_near(1.706155, exact, 21));
  EXPECT_TRUE(study::float_sum_near(0, 0, 0));
  EXPECT_FALSE(study::float_sum_near(1e-9, 0, 0));
}
