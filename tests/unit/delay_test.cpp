// Tests of the delay tables
#include <gtest/gtest.h>

#include <cmath>

#include "char/arcs.hpp"
#include "char/catalogue.hpp"
#include "char/delay.hpp"
#include "spice/runner.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

using namespace tla;

namespace {

chr::Thresholds thresholds() {
  chr::Thresholds t;
  t.vdd = 0.7;
  t.temp = 25;
  return t;
}

// Measurements of arc A-Y at two slews and two loads, side states s0 and s1, with s1 slower on rise only.
std::vector<chr::Measurement> rows(double s1_extra) {
  std::vector<chr::Measurement> out;
  for (double slew : {10.0, 20.0, 15.0})
    for (double load : {1.0, 2.0, 1.5})
      for (const std::string state : {"s0", "s1"}) {
        const double rise = 10 + slew + 10 * load + (state == "s1" ? s1_extra : 0);
        const double fall = 12 + slew + 8 * load;
        out.push_back({"A-Y", state, slew, load, 1, "rise", rise, 2 * rise});
        out.push_back({"A-Y", state, slew, load, 2, "fall", fall, 2 * fall});
      }
  return out;
}

}  // namespace

TEST(Slowest, PicksTheLargerInBothOrders) {
  EXPECT_EQ(chr::slowest({{"a", 1.0}, {"b", 2.0}}).side_state, "b");
  EXPECT_EQ(chr::slowest({{"a", 2.0}, {"b", 1.0}}).side_state, "a");
  EXPECT_DOUBLE_EQ(chr::slowest({{"a", 2.0}, {"b", 1.0}}).value, 2.0);
  EXPECT_THROW(chr::slowest({}), InputError);
}

TEST(ArcTables, EachEntryIsTheSlowestSideState) {
  for (double extra : {3.0, -3.0}) {
    const auto t = chr::arc_tables(rows(extra), "A-Y", {"s0", "s1"}, {10, 20}, {1, 2});
    const double slow = std::max(0.0, extra);
    EXPECT_DOUBLE_EQ(t.cell_rise.values[1][0], 10 + 20 + 10 + slow);
    EXPECT_DOUBLE_EQ(t.rise_transition.values[1][0], 2 * (10 + 20 + 10 + slow));
    EXPECT_DOUBLE_EQ(t.cell_fall.values[0][1], 12 + 10 + 16);
  }
}

TEST(ArcTables, RefusesAMissingSideState) {
  auto r = rows(0);
  r.erase(r.begin());  // s0 rise at slew 10, load 1
  EXPECT_THROW(chr::arc_tables(r, "A-Y", {"s0", "s1"}, {10, 20}, {1, 2}), InputError);
}

// The measurements are linear in slew and load, so a midpoint's lookup equals its measurement; one moved just
// past the bound must be a miss and one just inside must not. The fall delay there (39 ps) is under the 1 ps
// bound; the rise transition (80 ps) is under the 2.5% one.
TEST(Between, JustPastTheBoundIsAMiss) {
  const auto check = [](const std::string& edge, bool transition, double shift) {
    auto r = rows(0);
    for (auto& m : r)
      if (m.slew_ps == 15 && m.load_ff == 1.5 && m.edge == edge) (transition ? m.transition_ps : m.delay_ps) += shift;
    const auto t = chr::arc_tables(r, "A-Y", {"s0", "s1"}, {10, 20}, {1, 2});
    return chr::check_between(t, r, "A-Y", {"s0", "s1"}, 2.5, 1.0);
  };
  EXPECT_EQ(check("fall", false, 1.01).misses.size(), 1u);
  EXPECT_EQ(check("fall", false, 0.99).misses.size(), 0u);
  EXPECT_EQ(check("rise", true, 2.06).misses.size(), 1u);
  EXPECT_EQ(check("rise", true, 2.04).misses.size(), 0u);
  const auto c = check("fall", false, 1.01);
  EXPECT_EQ(c.misses[0].table, "cell_fall");
  EXPECT_NEAR(c.error_max_ps, 1.01, 1e-9);
  EXPECT_NEAR(c.error_max_pct, 1.01 / 40.01 * 100, 1e-9);
}

TEST(Between, Midpoints) { EXPECT_EQ(chr::midpoints({5, 10, 20}), (std::vector<double>{7.5, 15})); }

TEST(PinCap, ChargeOverSwingAndItsSign) {
  // 0.7 fC into the pin on the rise (the source's current integrates negative), 0.63 fC back on the fall
  const auto c = chr::pin_cap_of("D", -0.7e-15, 0.63e-15, 0.7);
  EXPECT_NEAR(c.rise_ff, 1.0, 1e-12);
  EXPECT_NEAR(c.fall_ff, 0.9, 1e-12);
  EXPECT_THROW(chr::pin_cap_of("D", 0.7e-15, 0.63e-15, 0.7), RunError);
  EXPECT_THROW(chr::pin_cap_of("D", -0.7e-15, -0.63e-15, 0.7), RunError);
}

TEST(Thresholds, RampFromTheTableSlew) {
  auto t = thresholds();
  EXPECT_DOUBLE_EQ(t.ramp_ps(80, true), 100);  // 10-90% of 80 ps: a 100 ps ramp
  t.slew_lower_fall_pct = 30;
  t.slew_upper_fall_pct = 70;
  t.slew_derate = 0.5;
  EXPECT_DOUBLE_EQ(t.ramp_ps(80, false), 400);  // 30-70% measured 160 ps, derated to 80
}

TEST(PlanArc, FlipFlopEdgesAndWrittenState) {
  const auto cat = chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json");
  const auto& dff = cat.cell("DFFHQNx2_ASAP7_75t_R");
  const auto p = chr::plan_arc(dff, dff.arcs[0], dff.arcs[0].side_states[0], thresholds(), 80, 11.52);
  EXPECT_EQ(p.events[0].edge, "rise");
  EXPECT_EQ(p.events[1].edge, "fall");
  EXPECT_TRUE(p.events[0].related_rise);
  // tstop lies 50.37 ps past the second event's end, off the print grid
  EXPECT_NEAR(p.tstop_ps - p.events[1].end_ps, 50.37, 1e-9);
  // QN rises when D = 0 is captured: D is written high first, low before event 1, high again before event 2
  const auto& d = p.inputs.at("D").points;
  EXPECT_DOUBLE_EQ(d.front().second, 0.7);
  double at_event_1 = -1, at_event_2 = -1;
  for (const auto& [t, v] : d) {
    if (t <= p.events[0].t_ps) at_event_1 = v;
    if (t <= p.events[1].t_ps) at_event_2 = v;
  }
  EXPECT_DOUBLE_EQ(at_event_1, 0);
  EXPECT_DOUBLE_EQ(at_event_2, 0.7);
  // the slave starts at IQ = 1, the state the write makes
  EXPECT_DOUBLE_EQ(p.initial.at("N_M11_g"), 0.7);
  EXPECT_DOUBLE_EQ(p.initial.at("N_M9_g"), 0);
  EXPECT_GT(p.events[1].t_ps, p.events[0].end_ps);
  EXPECT_GT(p.tstop_ps, p.events[1].end_ps);
}

// A slew of 0 or under, or a negative load, is refused before a deck is written.
TEST(PlanArc, RefusesASlewNotOverZero) {
  const auto cat = chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json");
  const auto& dff = cat.cell("DFFHQNx2_ASAP7_75t_R");
  const auto plan = [&](double slew, double load) { return chr::plan_arc(dff, dff.arcs[0], dff.arcs[0].side_states[0], thresholds(), slew, load); };
  EXPECT_NO_THROW(plan(1e-6, 11.52));
  EXPECT_NO_THROW(plan(80, 0));
  for (double slew : {0.0, -10.0, std::nan(""), HUGE_VAL}) EXPECT_THROW(plan(slew, 11.52), InputError) << slew;
  EXPECT_THROW(plan(80, -1e-6), InputError);
}

// A doubled settling allowance holds each edge settle_ps longer, for a clocked and a combinational arc; a scale
// under 1 is refused.
TEST(PlanArc, SettlingScaleHoldsEachEdgeLonger) {
  const auto cat = chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json");
  for (const auto& [cell, arc] : std::vector<std::pair<std::string, size_t>>{{"DFFHQNx2_ASAP7_75t_R", 0}, {"DHLx2_ASAP7_75t_R", 1}}) {
    const auto& c = cat.cell(cell);
    const auto plan = [&](double scale) { return chr::plan_arc(c, c.arcs[arc], c.arcs[arc].side_states[0], thresholds(), 80, 11.52, scale); };
    const auto once = plan(1), twice = plan(2);
    const double settle = chr::settle_ps(11.52);
    for (int k = 0; k < 2; ++k)
      EXPECT_NEAR((twice.events[k].end_ps - twice.events[k].t_ps) - (once.events[k].end_ps - once.events[k].t_ps), settle, 1e-9) << cell << k;
    EXPECT_NEAR(twice.tstop_ps - once.tstop_ps, 2 * settle, 1e-9) << cell;
    const auto plain = chr::plan_arc(c, c.arcs[arc], c.arcs[arc].side_states[0], thresholds(), 80, 11.52);
    EXPECT_EQ(plain.tstop_ps, once.tstop_ps);
    EXPECT_THROW(plan(0.999), InputError) << cell;
    EXPECT_THROW(plan(std::nan("")), InputError) << cell;
  }
}

TEST(PlanArc, NegativeEdgeFlopIdlesHigh) {
  const auto cat = chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json");
  const auto& dff = cat.cell("DFFLQx4_ASAP7_75t_R");
  const auto p = chr::plan_arc(dff, dff.arcs[0], dff.arcs[0].side_states[0], thresholds(), 80, 11.52);
  EXPECT_FALSE(p.events[0].related_rise);
  EXPECT_DOUBLE_EQ(p.inputs.at("CLK").points.front().second, 0.7);
  EXPECT_DOUBLE_EQ(p.inputs.at("D").points.front().second, 0);  // Q = D: written low before Q rises
}

TEST(PlanArc, ScanFlopCapturesThroughTheSelectedPin) {
  const auto cat = chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json");
  const auto& sdf = cat.cell("SDFHx1_ASAP7_75t_R");
  for (const auto& side : sdf.arcs[0].side_states) {
    const auto p = chr::plan_arc(sdf, sdf.arcs[0], side, thresholds(), 20, 2);
    const std::string capture = side.pins.at("D") == "capture" ? "D" : "SI";
    EXPECT_GT(p.inputs.at(capture).points.size(), 1u) << side.name;
    const std::string held = capture == "D" ? "SI" : "D";
    EXPECT_EQ(p.inputs.at(held).points.size(), 1u) << side.name;
  }
}

namespace {

// The level a waveform stands at, at t_ps.
double level_at(const chr::Waveform& w, double t_ps) {
  double v = w.points.front().second;
  for (size_t i = 0; i < w.points.size(); ++i) {
    if (w.points[i].first > t_ps) {
      if (i == 0) return v;
      const auto& [t0, v0] = w.points[i - 1];
      const auto& [t1, v1] = w.points[i];
      return v0 + (v1 - v0) * (t_ps - t0) / (t1 - t0);
    }
    v = w.points[i].second;
  }
  return v;
}

}  // namespace

TEST(PlanArc, HighLatchOpensOnTheRisingClockWithDataMovedWhileClosed) {
  const auto cat = chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json");
  const auto& dhl = cat.cell("DHLx2_ASAP7_75t_R");
  ASSERT_EQ(dhl.arcs[0].key(), "CLK-Q");
  const auto p = chr::plan_arc(dhl, dhl.arcs[0], dhl.arcs[0].side_states[0], thresholds(), 80, 11.52);
  EXPECT_TRUE(p.events[0].related_rise);
  const auto& clk = p.inputs.at("CLK");
  const auto& d = p.inputs.at("D");
  // Q = D: D written low, moved high while CLK is low, and CLK's opening edge makes Q rise
  EXPECT_DOUBLE_EQ(level_at(clk, 0), 0);
  EXPECT_DOUBLE_EQ(level_at(d, 0), 0);
  EXPECT_DOUBLE_EQ(level_at(clk, 25), 0.35);  // the write opens the latch with D low
  EXPECT_DOUBLE_EQ(level_at(d, p.events[0].t_ps), 0.7);
  double d_moved = -1;
  for (const auto& [t, v] : d.points)
    if (d_moved < 0 && v > 0) d_moved = t;
  EXPECT_DOUBLE_EQ(level_at(clk, d_moved), 0);  // D moves while the latch is closed
  EXPECT_DOUBLE_EQ(level_at(d, p.events[1].t_ps), 0);
  EXPECT_DOUBLE_EQ(level_at(clk, p.events[1].t_ps), 0);
  EXPECT_DOUBLE_EQ(p.initial.at("N_M5_g"), 0);    // IQ low
  EXPECT_DOUBLE_EQ(p.initial.at("N_M6_g"), 0.7);  // IQN high
}

TEST(PlanArc, LowLatchOpensOnTheFallingClock) {
  const auto cat = chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json");
  const auto& dll = cat.cell("DLLx1_ASAP7_75t_R");
  const auto p = chr::plan_arc(dll, dll.arcs[0], dll.arcs[0].side_states[0], thresholds(), 80, 11.52);
  EXPECT_FALSE(p.events[0].related_rise);
  EXPECT_FALSE(p.events[1].related_rise);
  EXPECT_DOUBLE_EQ(level_at(p.inputs.at("CLK"), 0), 0.7);
  EXPECT_DOUBLE_EQ(level_at(p.inputs.at("CLK"), p.events[0].t_ps), 0.7);
  EXPECT_DOUBLE_EQ(level_at(p.inputs.at("D"), p.events[0].t_ps), 0.7);
  auto wrong = dll.arcs[0];
  wrong.timing_type = "rising_edge";
  EXPECT_THROW(chr::plan_arc(dll, wrong, wrong.side_states[0], thresholds(), 80, 11.52), InputError);
}

// D->Q: the clock opens the latch at the write and stays open; D moves long after, up and back down.
TEST(PlanArc, LatchDataArcMovesDataLongAfterTheOpeningEdge) {
  const auto cat = chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json");
  for (const std::string name : {"DHLx2_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"}) {
    SCOPED_TRACE(name);
    const auto& latch = cat.cell(name);
    ASSERT_EQ(latch.arcs[1].key(), "D-Q");
    const auto p = chr::plan_arc(latch, latch.arcs[1], latch.arcs[1].side_states[0], thresholds(), 80, 11.52);
    const double open = name == "DHLx2_ASAP7_75t_R" ? 0.7 : 0;
    const auto& clk = p.inputs.at("CLK");
    EXPECT_DOUBLE_EQ(level_at(clk, 0), 0.7 - open);
    double opened = -1;
    for (const auto& [t, v] : clk.points)
      if (opened < 0 && v == open) opened = t;
    EXPECT_GT(opened, 0);
    EXPECT_DOUBLE_EQ(clk.points.back().second, open);
    EXPECT_GE(p.events[0].t_ps - opened, 300);
    EXPECT_TRUE(p.events[0].related_rise);
    EXPECT_FALSE(p.events[1].related_rise);
    EXPECT_EQ(p.events[0].edge, "rise");
    EXPECT_DOUBLE_EQ(level_at(p.inputs.at("D"), p.events[0].t_ps), 0);
    EXPECT_DOUBLE_EQ(level_at(p.inputs.at("D"), p.events[1].t_ps), 0.7);
    EXPECT_DOUBLE_EQ(level_at(p.inputs.at("D"), p.tstop_ps), 0);
    EXPECT_DOUBLE_EQ(p.initial.at("N_M5_g"), 0);
  }
}

TEST(PlanArc, ClockGateHoldsEachSideStateAndMovesTheClock) {
  const auto cat = chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json");
  const auto& icg = cat.cell("ICGx3_ASAP7_75t_R");
  const auto& arc = icg.arcs[0];
  ASSERT_EQ(arc.side_states.size(), 3u);
  for (const auto& side : arc.side_states) {
    SCOPED_TRACE(side.name);
    const auto p = chr::plan_arc(icg, arc, side, thresholds(), 40, 11.52);
    for (const std::string pin : {"ENA", "SE"}) {
      ASSERT_EQ(p.inputs.at(pin).points.size(), 1u);
      EXPECT_DOUBLE_EQ(p.inputs.at(pin).points[0].second, side.pins.at(pin) == "1" ? 0.7 : 0);
    }
    EXPECT_TRUE(p.events[0].related_rise);
    EXPECT_FALSE(p.events[1].related_rise);
    EXPECT_DOUBLE_EQ(level_at(p.inputs.at("CLK"), 0), 0);
    EXPECT_DOUBLE_EQ(p.initial.at("N_M8_g"), 0.7);  // the internal latch holds IQ = ENA | SE = 1
    EXPECT_DOUBLE_EQ(p.initial.at("N_M5_g"), 0);
  }

  // A side state that stops the clock, and an arc of the wrong sense, are refused
  chr::SideState stopped{"ENA0_SE0", {{"ENA", "0"}, {"SE", "0"}}};
  EXPECT_THROW(chr::plan_arc(icg, arc, stopped, thresholds(), 40, 11.52), InputError);
  auto negative = arc;
  negative.timing_sense = "negative_unate";
  EXPECT_THROW(chr::plan_arc(icg, negative, arc.side_states[0], thresholds(), 40, 11.52), InputError);
  chr::SideState unset{"ENA1", {{"ENA", "1"}}};
  EXPECT_THROW(chr::plan_arc(icg, arc, unset, thresholds(), 40, 11.52), InputError);
}

// The slowest of the clock gate's three side states, each the slowest in turn and in both orders of the other two.
TEST(ArcTables, ClockGateTakesTheSlowestSideState) {
  const std::vector<std::string> states = {"ENA1_SE0", "ENA0_SE1", "ENA1_SE1"};
  for (size_t slow = 0; slow < 3; ++slow)
    for (const double other : {+1.0, -1.0}) {
      std::vector<chr::Measurement> r;
      for (double slew : {10.0, 20.0})
        for (double load : {1.0, 2.0})
          for (size_t k = 0; k < 3; ++k) {
            const double extra = k == slow ? 5 : (k == (slow + 1) % 3 ? 1 + other : 1 - other);
            r.push_back({"CLK-GCLK", states[k], slew, load, 1, "rise", 20 + extra, 30 + extra});
            r.push_back({"CLK-GCLK", states[k], slew, load, 2, "fall", 25 + 2 * extra, 35 + 2 * extra});
          }
      const auto t = chr::arc_tables(r, "CLK-GCLK", states, {10, 20}, {1, 2});
      EXPECT_DOUBLE_EQ(t.cell_rise.values[1][1], 25) << states[slow];
      EXPECT_DOUBLE_EQ(t.rise_transition.values[0][1], 35) << states[slow];
      EXPECT_DOUBLE_EQ(t.cell_fall.values[1][0], 35) << states[slow];
      EXPECT_DOUBLE_EQ(t.fall_transition.values[0][0], 45) << states[slow];
    }
}

// Pin capacitance decks hold the state that the first arc's plan writes: the latch closed with D at its
// written level, the clock gate enabled with CLK low.
TEST(PlanPinCap, HeldStateOfLatchAndClockGate) {
  const auto cat = chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json");
  const auto& dhl = cat.cell("DHLx2_ASAP7_75t_R");
  const auto d = chr::plan_pin_cap(dhl, "D", thresholds(), 20);
  EXPECT_DOUBLE_EQ(level_at(d.inputs.at("CLK"), d.rise_from_ps), 0);
  EXPECT_DOUBLE_EQ(level_at(d.inputs.at("D"), d.rise_from_ps), 0);
  EXPECT_DOUBLE_EQ(level_at(d.inputs.at("D"), d.fall_from_ps), 0.7);
  EXPECT_LT(d.rise_from_ps, d.fall_from_ps);
  EXPECT_DOUBLE_EQ(d.initial.at("N_M6_g"), 0.7);

  const auto& icg = cat.cell("ICGx3_ASAP7_75t_R");
  for (const std::string pin : {"ENA", "SE", "CLK"}) {
    SCOPED_TRACE(pin);
    const auto p = chr::plan_pin_cap(icg, pin, thresholds(), 20);
    const double start = pin == "ENA" ? 0.7 : 0;  // ENA1_SE0
    EXPECT_DOUBLE_EQ(level_at(p.inputs.at(pin), 0), start);
    EXPECT_LT(start > 0 ? p.fall_from_ps : p.rise_from_ps, start > 0 ? p.rise_from_ps : p.fall_from_ps);
    for (const std::string other : {"ENA", "SE", "CLK"})
      if (other != pin) {
        EXPECT_EQ(p.inputs.at(other).points.size(), 1u) << other;
      }
    EXPECT_GT(p.tstop_ps, std::max(p.rise_to_ps, p.fall_to_ps));
  }
  EXPECT_THROW(chr::plan_pin_cap(icg, "GCLK", thresholds(), 20), InputError);
}

// The flop's pin capacitance deck is unchanged by the generalisation: the write pulse, then the pin's ramps.
TEST(PlanPinCap, FlipFlopKeepsItsClockedWrite) {
  const auto cat = chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json");
  const auto& dff = cat.cell("DFFHQNx2_ASAP7_75t_R");
  const auto p = chr::plan_pin_cap(dff, "D", thresholds(), 20);
  const std::vector<std::pair<double, double>> clock = {{0, 0}, {20, 0}, {30, 0.7}, {220, 0.7}, {230, 0}};
  EXPECT_EQ(p.inputs.at("CLK").points, clock);
  EXPECT_DOUBLE_EQ(p.inputs.at("D").points.front().second, 0.7);
  EXPECT_DOUBLE_EQ(p.fall_from_ps, 400);
}

TEST(ArcResult, EventChecksJustPastTheirLimits) {
  const auto cat = chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json");
  const auto& dff = cat.cell("DFFHQNx2_ASAP7_75t_R");
  const auto p = chr::plan_arc(dff, dff.arcs[0], dff.arcs[0].side_states[0], thresholds(), 80, 11.52);
  std::map<std::string, double> f = {{"points", 900},      {"delay_1", 105e-12}, {"transition_1", 67e-12},
                                     {"before_1", 0.0},    {"after_1", 0.7},     {"delay_2", 110e-12},
                                     {"transition_2", 62e-12}, {"before_2", 0.7}, {"after_2", 0.0}};
  const auto r = chr::arc_result(f, p, thresholds());
  EXPECT_DOUBLE_EQ(r.delay_ps[0], 105);
  EXPECT_DOUBLE_EQ(r.transition_ps[1], 62);
  auto g = f;
  g["before_1"] = 0.0701;  // more than 10% of vdd from the rail it should start at
  EXPECT_THROW(chr::arc_result(g, p, thresholds()), RunError);
  g = f;
  g["before_1"] = 0.0699;
  EXPECT_NO_THROW(chr::arc_result(g, p, thresholds()));
  g = f;
  g["after_2"] = 0.0141;  // not settled within 2% of vdd
  EXPECT_THROW(chr::arc_result(g, p, thresholds()), RunError);
  g = f;
  g["after_2"] = 0.0139;
  EXPECT_NO_THROW(chr::arc_result(g, p, thresholds()));
  g = f;
  g.erase("transition_2");
  EXPECT_THROW(chr::arc_result(g, p, thresholds()), RunError);
}

TEST(Figures, ParsesWhatNgspicePrinted) {
  spice::RunSpec spec;
  spec.id = "t";
  spec.figures = {"delay_1", "before_1"};
  spec.tstop_ps = 1000;
  const std::string good =
      "Reference value :  1e-10\rReference value :  2e-10\nPOINTS 869 1.0E-09\n"
      "delay_1             =  1.055547e-10 targ=  5.1e-10 trig=  4.5e-10\nbefore_1 = 1.2e-05\n";
  const auto f = spice::parse_figures(good, spec, 20000);
  EXPECT_DOUBLE_EQ(f.at("delay_1"), 1.055547e-10);
  EXPECT_DOUBLE_EQ(f.at("points"), 869);
}

TEST(Figures, RefusesAFailedMeasureAndGarbledOutput) {
  spice::RunSpec spec;
  spec.id = "t";
  spec.figures = {"delay_1", "before_1"};
  spec.tstop_ps = 1000;
  const std::string head = "POINTS 869 1.0E-09\n";
  const std::string failed = head + "Error: measure  delay_1  trig(TARG) : out of interval\nbefore_1 = 1.2e-05\n";
  try {
    spice::parse_figures(failed, spec, 20000);
    FAIL();
  } catch (const RunError& e) {
    EXPECT_NE(std::string(e.what()).find("out of interval"), std::string::npos);
  }
  EXPECT_THROW(spice::parse_figures(head + "delay_1 = 1.0e-1x\nbefore_1 = 1e-5\n", spec, 20000), RunError);
  EXPECT_THROW(spice::parse_figures(head + "delay_1 = 1e-10\ndelay_1 = 1e-10\nbefore_1 = 1e-5\n", spec, 20000), RunError);
  EXPECT_THROW(spice::parse_figures("delay_1 = 1e-10\nbefore_1 = 1e-5\n", spec, 20000), RunError);  // no POINTS
  EXPECT_THROW(spice::parse_figures("POINTS 869 0.9E-09\ndelay_1 = 1e-10\nbefore_1 = 1e-5\n", spec, 20000), RunError);
  EXPECT_THROW(spice::parse_figures(head + "doAnalyses: TRAN:  Timestep too small\ndelay_1 = 1e-10\nbefore_1 = 1e-5\n", spec, 20000),
               RunError);
}

// An error line of ngspice's fails the run even where every figure parsed after it.
TEST(Figures, AnErrorLineFailsARunWhoseFiguresParse) {
  spice::RunSpec spec;
  spec.id = "t";
  spec.figures = {"delay_1"};
  spec.tstop_ps = 1000;
  const std::string figures = "POINTS 869 1.0E-09\ndelay_1 = 1e-10\n";
  EXPECT_NO_THROW(spice::parse_figures(figures, spec, 20000));
  for (const std::string error : {"Error: unknown parameter (nfinn)\n", "Error on line 12 :\n", "  CKTsetup Error: no model\n"}) {
    try {
      spice::parse_figures(error + figures, spec, 20000);
      ADD_FAILURE() << "read despite " << error;
    } catch (const RunError& e) {
      EXPECT_NE(std::string(e.what()).find("ngspice printed an error"), std::string::npos) << e.what();
      EXPECT_NE(std::string(e.what()).find(error.substr(0, error.size() - 1)), std::string::npos) << e.what();
    }
    EXPECT_THROW(spice::parse_figures(figures + error, spec, 20000), RunError);
  }
  EXPECT_NO_THROW(spice::parse_figures("Warning: Model issue on line 99 :\n" + figures, spec, 20000));
}

// ngspice's echo gives six significant digits: a microsecond run that reached tstop can read 0.3 ps short of it,
// while one 6.3 ps short stopped early.
TEST(Figures, EndTimeReadToSixDigits) {
  spice::RunSpec spec;
  spec.id = "t";
  spec.figures = {"x"};
  spec.tstop_ps = 571351.313968;
  EXPECT_NO_THROW(spice::parse_figures("POINTS 9000 5.71351E-07\nx = 1\n", spec, 20000));
  EXPECT_THROW(spice::parse_figures("POINTS 9000 5.71345E-07\nx = 1\n", spec, 20000), RunError);
}

TEST(Figures, TimePointsJustPastTheLimit) {
  spice::RunSpec spec;
  spec.id = "t";
  spec.figures = {"x"};
  spec.tstop_ps = 1000;
  EXPECT_NO_THROW(spice::parse_figures("POINTS 20000 1.0E-09\nx = 1\n", spec, 20000));
  EXPECT_THROW(spice::parse_figures("POINTS 20001 1.0E-09\nx = 1\n", spec, 20000), RunError);
}

TEST(Measurements, RefuseAGarbledFile) {
  const std::string dir = test::temp_dir("measurements");
  chr::write_measurements(dir + "/m.csv", rows(0));
  EXPECT_EQ(chr::read_measurements(dir + "/m.csv").size(), rows(0).size());
  test::write_temp(dir, "bad.csv", with_end_line("arc,side_state,slew_ps,load_ff,event,edge,delay_ps,transition_ps\nA-Y,s0,10,1,1,up,20,40\n"));
  EXPECT_THROW(chr::read_measurements(dir + "/bad.csv"), InputError);
  test::write_temp(dir, "neg.csv", with_end_line("arc,side_state,slew_ps,load_ff,event,edge,delay_ps,transition_ps\nA-Y,s0,10,1,1,rise,-2,40\n"));
  EXPECT_THROW(chr::read_measurements(dir + "/neg.csv"), InputError);
  EXPECT_THROW(chr::read_measurements(dir + "/absent.csv"), InputError);
  std::filesystem::remove_all(dir);
}

// grid.csv: the axes read back; two rows swapped, a row missing and a bad axis refused at their line.
TEST(Grid, ReadsBackAndRefusesRowsOutOfOrderAtTheirLine) {
  const std::string dir = test::temp_dir("grid");
  const chr::GridAxes axes = {{"CLK-Q", {{5, 10, 20, 40, 80, 160, 320}, {1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16}}},
                              {"D-Q", {{5, 10}, {1, 2}}}};
  chr::write_grid(dir + "/grid.csv", axes);
  EXPECT_EQ(chr::read_grid(dir + "/grid.csv"), axes);
  const std::string text = read_text_file(dir + "/grid.csv");
  const std::string above = text.substr(0, text.find("# end"));

  // The row CLK-Q,index_1,320 missing: refused by the end line, and by its axis once the end line is made again
  const std::string row = "CLK-Q,index_1,320\n";
  std::string missing = text;
  missing.erase(missing.find(row), row.size());
  test::write_temp(dir, "missing.csv", missing);
  EXPECT_THROW(chr::read_grid(dir + "/missing.csv"), InputError);

  // Two rows swapped, with the end line made again: refused at the second row of the pair
  std::string swapped = above;
  swapped.replace(swapped.find("CLK-Q,index_1,10\nCLK-Q,index_1,20\n"), 34, "CLK-Q,index_1,20\nCLK-Q,index_1,10\n");
  test::write_temp(dir, "swapped.csv", with_end_line(swapped));
  try {
    chr::read_grid(dir + "/swapped.csv");
    ADD_FAILURE() << "rows out of order were read";
  } catch (const InputError& e) {
    EXPECT_EQ(e.line(), 4);
    EXPECT_NE(std::string(e.what()).find("CLK-Q index_1: 10 does not rise from 20"), std::string::npos) << e.what();
  }
  const auto line_of = [&](const std::string& text_above) {
    test::write_temp(dir, "g.csv", with_end_line(text_above));
    try {
      chr::read_grid(dir + "/g.csv");
    } catch (const InputError& e) {
      return e.line();
    }
    return -1L;
  };
  EXPECT_EQ(line_of("arc,axis,value\nA,index_1,5\nA,index_1,5\nA,index_2,1\nA,index_2,2\n"), 3);  // not rising
  EXPECT_EQ(line_of("arc,axis,value\nA,index_1,5\nA,index_3,6\n"), 3);
  EXPECT_EQ(line_of("arc,axis,value\nA,index_1,0\nA,index_1,5\n"), 2);
  EXPECT_EQ(line_of("arc,axis,value\nA,index_1,5\nA,index_1,6x\n"), 3);
  EXPECT_EQ(line_of("arc,axis,value\nA,index_1,5\nA,index_1,10\nA,index_2,1\n"), 2);  // index_2 of one point
  EXPECT_EQ(line_of("arc,axis,value\nA,index_1,5\nA,index_1,10\nA,index_2,1\nA,index_2,2\n"), -1);
  std::filesystem::remove_all(dir);
}

// A measurement off the grid and its midpoints is refused at its line: a grid.csv short of a row, made whole again,
// still does not make a smaller table.
TEST(Grid, MeasurementsMustLieOnTheGridOrItsMidpoints) {
  const std::string dir = test::temp_dir("grid");
  chr::write_measurements(dir + "/m.csv", rows(0));
  std::vector<long> lines;
  const auto read = chr::read_measurements(dir + "/m.csv", &lines);
  ASSERT_EQ(lines.size(), read.size());
  EXPECT_EQ(lines.front(), 2);
  EXPECT_NO_THROW(chr::check_on_grid(read, lines, "m.csv", "A-Y", {10, 20}, {1, 2}));
  EXPECT_NO_THROW(chr::check_on_grid(read, lines, "m.csv", "B-Y", {5, 6}, {3, 4}));  // another arc's grid
  try {
    chr::check_on_grid(read, lines, "m.csv", "A-Y", {10, 15}, {1, 2});
    ADD_FAILURE() << "slew 20 read off the grid";
  } catch (const InputError& e) {
    EXPECT_EQ(e.line(), 14);  // twelve rows of slew 10 come first, then slew 20's
    EXPECT_NE(std::string(e.what()).find("slew 20 ps lies off the grid"), std::string::npos) << e.what();
  }
  EXPECT_THROW(chr::check_on_grid(read, lines, "m.csv", "A-Y", {10, 20}, {1, 1.5}), InputError);
  std::filesystem::remove_all(dir);
}
