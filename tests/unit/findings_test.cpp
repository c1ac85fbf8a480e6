// Tests of the findings and report
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <regex>

#include "report/histogram.hpp"
#include "scratch_dir.hpp"
#include "study/findings.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

using namespace tla;

namespace {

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

// Spearman's rho, a hand calculation. x = 10 20 20 40 50 ranks 1 2.5 2.5 4 5; y = 1 3 2 5 4 ranks 1 3 2 5 4. About the mean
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
  const auto report = study::audit_report(small_study(), "tt", "Made by a test.", "audit");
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
  EXPECT_NE(study::audit_report(over, "tt", "x", "a").markdown.find("| P1 | chain | 4 | 75.0 % | 3 | 100.0 % | 0 | +20.0 % (+60.0 ps) |"),
            std::string::npos);
  EXPECT_NE(md.find("## Rank agreement of wire delays"), std::string::npos);
  auto partial = small_study();
  partial.erase(std::remove_if(partial.begin(), partial.end(), [](const study::Finding& f) { return f.predictor == "arnoldi"; }),
                partial.end());
  EXPECT_THROW(study::audit_report(partial, "tt", "x", "a"), InputError);
}

// The good tree is listed where Elmore holds, with its worst misses in % and ps: s2 151 against 150 ps.
TEST(AuditReport, ListsTheTreesWhereElmoreHolds) {
  const std::string md = study::audit_report(small_study(), "tt", "x", "audit").markdown;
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
  const std::string md = study::audit_report(rows, "tt", "x", "audit").markdown;
  EXPECT_NE(md.find("| C | CLK-QN | P1 | 2 | 50.0 % | 0 | +20.0 % (+60.0 ps) | pessimistic | wire | C CLK-QN rise, bad/s2, 10 ps |"),
            std::string::npos)
      << md;
  EXPECT_NE(md.find("| D | CLK-QN | arnoldi | 2 | 100.0 % | 0 | +1.0 % (+1.0 ps) |"), std::string::npos);
}

// One plot per predictor, named by the stem and shown as an image; its counts as a hand count gives them: every predictor has
// errors of +1/150, +1/100 (0.67 and 1 %, bin 0 to 2.5 %), +1.5 % (203 against 200, same bin) and +20 % (bin 20
// to 22.5 %, its lower edge), so the chain row holds 3 in the eleventh bin and 1 in the nineteenth.
TEST(AuditReport, OnePlotPerPredictorWithClippedEnds) {
  auto rows = small_study();
  rows[0].arrival_ps = 10;  // P1 good/s1: -90 %, clipped into the first bin
  const auto report = study::audit_report(rows, "tt", "x", "audit");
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
  const std::string md = study::audit_report(rows, "tt", "x", "audit").markdown;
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

// The port's section against a hand calculation: T_D of 10 ps with t50 of 7.6 ps at 10 ps and 9.5 ps at 80 ps, and a second sink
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
  EXPECT_NE(study::audit_report(at_limit, "tt", "x", "a").markdown.find("| 320 | all | 2 | 0.0 % | 1 | 1.000 | 1.000 | 1.000001 |"), std::string::npos);
  const std::string md = study::audit_report(rows, "tt", "x", "audit").markdown;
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

// P4 beside P1: P4 holds at bad/s2 (310 against 300 ps) where P1 misses by 20%, so it mends that miss and bad is
// listed; it misses at good/s1 (120 against 100 ps) where P1 holds, so good is listed the other way. A tree without
// P4 rows is named, and a P4 row without its P1 row is refused.
TEST(AuditReport, WhereTheSecondMomentMendsElmore) {
  auto rows = small_study();
  for (auto& f : rows) {
    if (f.predictor == "P4" && f.tree == "bad" && f.sink == "s2") f.arrival_ps = 310;
    if (f.predictor == "P4" && f.tree == "good" && f.sink == "s1") f.arrival_ps = 120;
  }
  const std::string md = study::audit_report(rows, "tt", "x", "audit").markdown;
  const auto at = md.find("## Where the second moment mends Elmore");
  ASSERT_NE(at, std::string::npos) << md;
  const std::string section = md.substr(at, md.find("\n## ", at + 1) - at);
  std::cout << section;
  EXPECT_NE(section.find("| chain | 4 | 75.0 % | 75.0 % | 75.0 % | 1 | 1 | +20.0 % (+60.0 ps) |"), std::string::npos);
  EXPECT_NE(section.find("P4 holds at every sink arrival of 1 of the 2 trees with a model where P1 breaks:"), std::string::npos);
  EXPECT_NE(section.find("| bad | chain | 2 | 1 | +20.0 % (+60.0 ps) |"), std::string::npos);
  EXPECT_NE(section.find("P4 breaks on 1 trees where P1 holds at every sink arrival:"), std::string::npos);
  EXPECT_NE(section.find("| good | chain | 2 | 0 |"), std::string::npos);

  // A tree without a model
  auto without = rows;
  without.erase(std::remove_if(without.begin(), without.end(),
                               [](const study::Finding& f) { return f.tree == "good" && (f.predictor == "P4" || f.predictor == "P4_played"); }),
                without.end());
  EXPECT_NE(study::audit_report(without, "tt", "x", "audit").markdown.find("so no P4: good."), std::string::npos);

  // A P4 row alone
  auto alone = rows;
  alone.erase(std::remove_if(alone.begin(), alone.end(), [](const study::Finding& f) { return f.tree == "good" && f.sink == "s1" && f.predictor == "P1"; }),
              alone.end());
  EXPECT_THROW(study::audit_report(alone, "tt", "x", "audit"), InputError);
}
