// Tests of the summary over the study's sets
#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <functional>

#include "scratch_dir.hpp"
#include "study/findings.hpp"
#include "study/sets_report.hpp"
#include "study/study_set.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

using namespace tla;
namespace fs = std::filesystem;

namespace {

const std::string kCell = "DFFHQNx2_ASAP7_75t_R";

// One sink arrival: tree, sink, edge, arrival, driver, ngspice's arrival and driver, C_total
struct Row {
  const char *tree, *sink, *edge;
  double arrival, driver, simulated, simulated_driver, c_total;
};

// Every predictor gets the same rows, so that each has its own
std::vector<study::Finding> findings_of(const std::vector<Row>& rows, const std::string& cell = kCell) {
  std::vector<study::Finding> out;
  for (const auto& p : study::kPredictors)
    for (const auto& r : rows) {
      study::Finding f;
      f.cell = cell;
      f.arc = "CLK-QN";
      f.edge = r.edge;
      f.tree = r.tree;
      f.family = std::string(r.tree).substr(0, std::string(r.tree).find('_'));
      f.sink = r.sink;
      f.slew_ps = 80;
      f.predictor = p.name;
      f.arrival_ps = r.arrival;
      f.driver_ps = r.driver;
      f.simulated_ps = r.simulated;
      f.simulated_driver_ps = r.simulated_driver;
      f.side_state = "D1";
      f.c_total_ff = r.c_total;
      f.max_capacitance_ff = 92.16;
      out.push_back(f);
    }
  return out;
}

// R/ff: P1 holds at 3 of 5 sinks, at 2 of the 3 in range; the worst miss is bal2_07/s1's -25 %.
const std::vector<Row> kFf = {{"chain_05", "s1", "rise", 105, 50, 100, 52, 10},  {"chain_05", "s2", "rise", 130, 50, 110, 52, 10},
                              {"bal2_07", "s1", "rise", 90, 60, 120, 62, 100},   {"bal2_07", "s2", "rise", 125, 60, 125, 62, 100},
                              {"chain_05", "s1", "fall", 99, 50, 100, 50, 10}};
// R/ss: the same sinks, chain_05's worst now at s1 (+12 %), bal2_07's at s1 (-20 %)
const std::vector<Row> kSs = {{"chain_05", "s1", "rise", 140, 70, 125, 72, 10},  {"chain_05", "s2", "rise", 150, 70, 140, 72, 10},
                              {"bal2_07", "s1", "rise", 120, 80, 150, 82, 100},  {"bal2_07", "s2", "rise", 160, 80, 160, 82, 100},
                              {"chain_05", "s1", "fall", 124, 70, 125, 70, 10}};

study::StudyRun run_of(const std::string& flavour, const std::string& corner, double wall, double cpu, size_t findings) {
  study::StudyRun r;
  r.flavour = flavour;
  r.corner = corner;
  r.wall_s = wall;
  r.ngspice_cpu_s = cpu;
  r.sta_cpu_s = 3;
  r.workers = 2;
  r.ngspice_runs = 10;
  r.sta_sessions = 12;
  r.findings = static_cast<long>(findings);
  return r;
}

// Write one set's folder
std::string write_set(const std::string& root, const std::string& folder, const std::vector<study::Finding>& findings, const study::StudyRun& run) {
  fs::create_directories(root + "/" + folder);
  const std::string path = root + "/" + folder + "/findings.csv";
  study::write_findings(path, findings);
  study::write_study_run(root + "/" + folder + "/run.csv", run);
  return path;
}

std::string error_of(const std::function<void()>& f) {
  try {
    f();
  } catch (const std::exception& e) {
    return e.what();
  }
  return "";
}

}  // namespace

// The row of P1 at R/ff recomputed as a hand calculation: 3 of 5 sinks within 10 % (r1 +5 %, r4 0 %, r5 -1 %), 2 of the 3 sinks in
// range (the chain's; bal2_07's 100 fF is over 92.16), the worst miss bal2_07/s1 at (90 - 120) / 120 = -25 %, and
// Spearman's rho of the wire delays. Predicted wires 55, 80, 30, 65, 49 rank 3, 5, 1, 4, 2; ngspice's 48, 58, 58, 63,
// 50 rank 1, 3.5, 3.5, 5, 2. About the mean rank 3: sxy = 0 + 1 - 1 + 2 + 1 = 3, sxx = 10, syy = 9.5, so rho =
// 3 / sqrt(95) = 0.3078. The family row of chain at R/ff: one tree, broken by s2's +18.2 % (+20 ps, driver part
// -2 ps, wire part +22 ps), 2 of 3 within. The same figures stand in the set's own report.
TEST(AuditSets, RowRecomputedByHand) {
  test::ScratchDir dir("audit-sets");
  const auto ff_rows = findings_of(kFf), ss_rows = findings_of(kSs);
  const std::string ff = write_set(dir.path, "ff", ff_rows, run_of("R", "ff", 12.5, 20.25, ff_rows.size()));
  const std::string ss = write_set(dir.path, "ss", ss_rows, run_of("R", "ss", 30, 41.5, ss_rows.size()));
  const std::vector<study::SetFindings> sets = {study::read_set_findings(ff), study::read_set_findings(ss)};
  EXPECT_EQ(sets[0].set.corner, "ff");
  EXPECT_EQ(sets[1].set.corner, "ss");
  const std::string md = study::sets_report(sets, "Made by a test.");
  EXPECT_EQ(md.rfind("# Cell drives tree, over the sets\n\nMade by a test.\n", 0), 0u) << md.substr(0, 100);

  const std::string p1_ff = "| P1 | R/ff | 5 | 60.0 % | 3 | 66.7 % | 0 | -25.0 % (-30.0 ps) | optimistic | wire | " + kCell +
                            " CLK-QN rise, bal2_07/s1, 80 ps | 0.3078 |\n";
  EXPECT_TRUE(test::has(md, p1_ff)) << md;
  EXPECT_TRUE(test::has(md, "| chain | R/ff | 1 | 1 of 1: chain_05 | 66.7 % | +18.2 % (+20.0 ps) | pessimistic | wire | " + kCell +
                                " CLK-QN rise, chain_05/s2, 80 ps | 66.7 % |"))
      << md;
  EXPECT_TRUE(test::has(md, "| bal2 | R/ss | 1 | 1 of 1: bal2_07 | 50.0 % | -20.0 % (-30.0 ps) | optimistic | wire | ")) << md;

  // The set's own report says the same
  const std::string own = study::audit_report(ff_rows, "flavour R, corner ff", "x", "a").markdown;
  EXPECT_TRUE(test::has(own, "| P1 | all | 5 | 60.0 % | 3 | 66.7 % | 0 | -25.0 % (-30.0 ps) | optimistic | wire | " + kCell +
                                 " CLK-QN rise, bal2_07/s1, 80 ps |\n"))
      << own;
  EXPECT_TRUE(test::has(own, "| P1 | 0.3078 | 5 |")) << own;

  // The time and CPU of each set, and their sum
  EXPECT_TRUE(test::has(md, "| R/ff | " + ff + " | 12.5 | 20.2 | 3.0 | 2 | 10 | 0 | 12 |\n")) << md;
  EXPECT_TRUE(test::has(md, "All 2 sets: 42.5 s wall, 61.8 s of ngspice CPU and 6.0 s of OpenSTA CPU.")) << md;
}

// The move from ff to ss as a hand calculation: bal2_07's worst goes from -25 % to -20 % (+5.0 points), chain_05's from s2's
// +18.2 % to s1's +12.0 % (12 - 18.18 = -6.2 points). bal2_07 has the larger miss (25 %), so it comes first; with the
// misses swapped between the trees, chain_05 comes first. Neither grows, and the median move is (5 - 6.18) / 2.
TEST(AuditSets, WorstMovesInBothOrders) {
  test::ScratchDir dir("audit-moves");
  const auto ff_rows = findings_of(kFf), ss_rows = findings_of(kSs);
  const auto ff = study::read_set_findings(write_set(dir.path, "ff", ff_rows, run_of("R", "ff", 1, 1, ff_rows.size())));
  const auto ss = study::read_set_findings(write_set(dir.path, "ss", ss_rows, run_of("R", "ss", 1, 1, ss_rows.size())));
  auto moves = study::worst_moves(ff, nullptr, ss, "P1");
  ASSERT_EQ(moves.size(), 2u);
  EXPECT_EQ(moves[0].tree, "bal2_07");
  EXPECT_NEAR(moves[0].move_pct(), 5, 1e-9);
  EXPECT_EQ(moves[1].tree, "chain_05");
  EXPECT_EQ(moves[1].ff->sink, "s2");
  EXPECT_EQ(moves[1].ss->sink, "s1");
  EXPECT_NEAR(moves[1].move_pct(), 12 - 100.0 * 20 / 110, 1e-9);
  EXPECT_EQ(moves[0].tt, nullptr);

  // Swap the misses' size between the trees
  auto big_chain = kFf;
  big_chain[1].arrival = 150;  // (150 - 110) / 110 = +36.4 %
  const auto ff2_rows = findings_of(big_chain);
  const auto ff2 = study::read_set_findings(write_set(dir.path + "/two", "ff", ff2_rows, run_of("R", "ff", 1, 1, ff2_rows.size())));
  moves = study::worst_moves(ff2, nullptr, ss, "P1");
  ASSERT_EQ(moves.size(), 2u);
  EXPECT_EQ(moves[0].tree, "chain_05");
  EXPECT_EQ(moves[1].tree, "bal2_07");

  // The worst within a tree, in both orders of its rows
  auto reversed = kFf;
  std::reverse(reversed.begin(), reversed.end());
  const auto ff3_rows = findings_of(reversed);
  const auto ff3 = study::read_set_findings(write_set(dir.path + "/three", "ff", ff3_rows, run_of("R", "ff", 1, 1, ff3_rows.size())));
  moves = study::worst_moves(ff3, nullptr, ss, "P1");
  ASSERT_EQ(moves.size(), 2u);
  EXPECT_EQ(moves[1].ff->sink, "s2");
  EXPECT_EQ(moves[0].ff->sink, "s1");

  // The table and its totals, tt not run
  const std::string md = study::sets_report({ff, ss}, "x");
  EXPECT_TRUE(test::has(md, "### Flavour R\n")) << md;
  EXPECT_TRUE(test::has(md, "| P1 | " + kCell + " | CLK-QN | bal2_07 | -25.0 % (-30.0 ps), wire, s1 rise 80 ps | not run | "
                                                "-20.0 % (-30.0 ps), wire, s1 rise 80 ps | +5.0 |\n"))
      << md;
  EXPECT_TRUE(test::has(md, "| P1 | " + kCell + " | CLK-QN | chain_05 | +18.2 % (+20.0 ps), wire, s2 rise 80 ps | not run | "
                                                "+12.0 % (+15.0 ps), wire, s1 rise 80 ps | -6.2 |\n"))
      << md;
  EXPECT_TRUE(test::has(md, "P1: over 2 cells, arcs and trees, the worst miss is larger at ss than at ff on 0, and the median move from ff to "
                            "ss is -0.6 points."))
      << md;

  // Without ss no miss moves
  EXPECT_TRUE(test::has(study::sets_report({ff}, "x"), "No flavour was run at both ff and ss"));
}

// A missing or garbled findings.csv or run.csv, a run.csv of another set or run, a folder of no set, findings of
// another flavour or a set given twice fails.
TEST(AuditSets, RefusesMissingOrGarbledSets) {
  test::ScratchDir dir("audit-sets-refused");
  const auto rows = findings_of(kFf);
  const std::string ff = write_set(dir.path, "ff", rows, run_of("R", "ff", 1, 1, rows.size()));
  EXPECT_NO_THROW(study::read_set_findings(ff));

  // Refuse missing files
  EXPECT_THROW(study::read_set_findings(dir.path + "/tt/findings.csv"), InputError);
  fs::create_directories(dir.path + "/ss");
  fs::copy_file(ff, dir.path + "/ss/findings.csv");
  EXPECT_THROW(study::read_set_findings(dir.path + "/ss/findings.csv"), InputError);

  // Refuse garbled files
  const std::string text = test::slurp(ff);
  fs::create_directories(dir.path + "/cut/ff");
  std::ofstream(dir.path + "/cut/ff/findings.csv") << text.substr(0, text.find('\n', text.find('\n') + 1) + 1);
  fs::copy_file(dir.path + "/ff/run.csv", dir.path + "/cut/ff/run.csv");
  EXPECT_THROW(study::read_set_findings(dir.path + "/cut/ff/findings.csv"), InputError);
  fs::create_directories(dir.path + "/bad/ff");
  fs::copy_file(ff, dir.path + "/bad/ff/findings.csv");
  std::ofstream(dir.path + "/bad/ff/run.csv") << "flavour,corner\nR,ff\n";
  EXPECT_THROW(study::read_set_findings(dir.path + "/bad/ff/findings.csv"), InputError);

  // Refuse a run.csv of another set or run
  write_set(dir.path + "/other", "ff", rows, run_of("R", "ss", 1, 1, rows.size()));
  EXPECT_TRUE(test::has(error_of([&] { study::read_set_findings(dir.path + "/other/ff/findings.csv"); }), "names the set R/ss"));
  write_set(dir.path + "/count", "ff", rows, run_of("R", "ff", 1, 1, rows.size() - 1));
  EXPECT_TRUE(test::has(error_of([&] { study::read_set_findings(dir.path + "/count/ff/findings.csv"); }), "they are not of one run"));

  // Refuse a folder of no set, or cells of another flavour
  write_set(dir.path, "moved", rows, run_of("R", "ff", 1, 1, rows.size()));
  EXPECT_THROW(study::read_set_findings(dir.path + "/moved/findings.csv"), InputError);
  write_set(dir.path, "L-ff", rows, run_of("L", "ff", 1, 1, rows.size()));
  EXPECT_TRUE(test::has(error_of([&] { study::read_set_findings(dir.path + "/L-ff/findings.csv"); }), "is not of flavour L"));
  const auto l_rows = findings_of(kFf, "DFFHQNx2_ASAP7_75t_L");
  EXPECT_NO_THROW(study::read_set_findings(write_set(dir.path + "/l", "L-ff", l_rows, run_of("L", "ff", 1, 1, l_rows.size()))));

  // Refuse a set twice
  const auto set = study::read_set_findings(ff);
  EXPECT_THROW(study::sets_report({set, set}, "x"), InputError);
  EXPECT_THROW(study::sets_report({}, "x"), InputError);
}

// tla audit-sets prints each set's time and CPU and their sums, and writes nothing on a missing set.
TEST(AuditSets, CommandPrintsTheCostOfEachSet) {
  test::ScratchDir dir("audit-sets-cmd");
  const auto ff_rows = findings_of(kFf), ss_rows = findings_of(kSs);
  write_set(dir.path + "/audit", "ff", ff_rows, run_of("R", "ff", 12.5, 20.25, ff_rows.size()));
  write_set(dir.path + "/audit", "ss", ss_rows, run_of("R", "ss", 30, 41.5, ss_rows.size()));
  auto r = test::run_tla(dir.path, "audit-sets --findings audit/ff/findings.csv --findings audit/ss/findings.csv --out sets.md");
  ASSERT_EQ(r.exit_code, 0) << r.output;
  EXPECT_TRUE(test::has(r.output, "audit_set R/ff: wall_s = 12.5, ngspice_cpu_s = 20.25, sta_cpu_s = 3, workers = 2\n"));
  EXPECT_TRUE(test::has(r.output, "audit_sets = 2\naudit_sets_wall_s = 42.5\naudit_sets_ngspice_cpu_s = 61.75\n"));
  const std::string md = test::slurp(dir.path + "/sets.md");
  EXPECT_TRUE(test::has(md, "\n\nMade by `tla audit-sets --findings audit/ff/findings.csv --findings audit/ss/findings.csv --out sets.md` at "));

  r = test::run_tla(dir.path, "audit-sets --findings audit/ff/findings.csv --findings audit/tt/findings.csv --out none.md");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_FALSE(fs::exists(dir.path + "/none.md"));
  EXPECT_NE(test::run_tla(dir.path, "audit-sets --out none.md").exit_code, 0);
  EXPECT_FALSE(fs::exists(dir.path + "/none.md"));
}
