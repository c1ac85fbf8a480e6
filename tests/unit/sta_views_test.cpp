// Tests of the views OpenSTA reads
#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <regex>

#include "char/catalogue.hpp"
#include "rc/spef.hpp"
#include "scratch_dir.hpp"
#include "study/predict.hpp"
#include "study/sta_views.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

using namespace tla;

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
