// Tests of tla prove and tla check proof
#include <gtest/gtest.h>
#include <sys/wait.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "scratch_dir.hpp"
#include "proof/proof.hpp"
#include "test_util.hpp"

using namespace tla;
namespace fs = std::filesystem;

namespace {

// A folder of cases copied from tests/cases/rc, with the engine's table made from their SPEF.
struct Bench {
  explicit Bench(const std::vector<std::string>& trees) : dir("prove") {
    fs::create_directories(dir.path + "/cases");
    for (const auto& t : trees)
      for (const char* ext : {".spef", ".sp"})
        fs::copy_file(test::source_dir() + "/tests/cases/rc/" + t + ext, dir.path + "/cases/" + t + ext);
    const auto r = test::run_tla(dir.path, "elmore --cases cases --out elmore.csv");
    EXPECT_EQ(r.exit_code, 0) << r.output;
  }
  test::TlaRun prove(const std::string& env = "") {
    return test::run_tla(dir.path, "prove --elmore elmore.csv --cases cases --out run --decks '" + test::source_dir() + "/decks'", env);
  }
  test::TlaRun check() { return test::run_tla(dir.path, "check proof --elmore elmore.csv --measured run/measured.csv --cases cases"); }
  test::TlaRun report() { return test::run_tla(dir.path, "report --elmore elmore.csv --measured run/measured.csv --cases cases --out report"); }
  void replace_netlist(const std::string& tree, const std::string& committed) {
    fs::copy_file(test::source_dir() + "/tests/cases/proof/" + committed, dir.path + "/cases/" + tree + ".sp",
                  fs::copy_options::overwrite_existing);
  }
  std::string run(const std::string& name) const { return test::slurp(dir.path + "/run/" + name); }
  test::ScratchDir dir;
};

}  // namespace

TEST(ProveCmd, ProvesStiffShieldedAndE9Trees) {
  Bench b({"rc1", "unbal_39_e9", "wide_40_w1", "shield_13_h1"});
  const auto proved = b.prove();
  ASSERT_EQ(proved.exit_code, 0) << proved.output;
  const auto checked = b.check();
  EXPECT_EQ(checked.exit_code, 0) << checked.output;
  EXPECT_TRUE(test::has(checked.output, "sinks_unmeasured = 0\n")) << checked.output;
  const auto rows = proof::read_measured_csv(b.dir.path + "/run/measured.csv");
  ASSERT_EQ(rows.size(), 1u + 2 + 24 + 2);
  for (const auto& r : rows) {
    EXPECT_EQ(r.status, "ok") << r.net << "/" << r.sink;
    EXPECT_LE(r.t_r_ps * 100, r.t50_ps) << r.net << "/" << r.sink;
    if (r.net == "wide_40_w1") {
      EXPECT_EQ(r.stages, 3) << r.sink;
    }
    // The shielded sinks were measured again with t_r = t50/1000.
    if ((r.net == "shield_13_h1" || r.net == "unbal_39_e9") && r.sink == "s1") {
      EXPECT_EQ(r.deck, "rerun/decks/" + r.net + ".step.sp");
    }
  }
}

TEST(ProveCmd, ANetlistChangedAfterTheProofFailsTheCheck) {
  Bench b({"rc1", "chain_05"});
  ASSERT_EQ(b.prove().exit_code, 0);
  ASSERT_EQ(b.check().exit_code, 0);
  b.replace_netlist("chain_05", "chain_05_changed.sp");
  const auto stale = b.check();
  EXPECT_EQ(stale.exit_code, 2) << stale.output;
  EXPECT_TRUE(test::has(stale.output, "unmeasured chain_05/s1: its NAME.sp cases/chain_05.sp changed since it was measured"))
      << stale.output;
  EXPECT_TRUE(test::has(stale.output, "sinks_unmeasured = 1\n"));
  // The report refuses the stale rows too
  const auto report = b.report();
  EXPECT_EQ(report.exit_code, 2) << report.output;
  EXPECT_TRUE(test::has(report.output, "chain_05/s1: its NAME.sp cases/chain_05.sp changed since it was measured")) << report.output;
  // A full rerun finds the sink unmeasured too: 1e15 ohm never lets it rise.
  const auto again = b.prove();
  EXPECT_EQ(again.exit_code, 2) << again.output;
  EXPECT_TRUE(test::has(again.output, "unmeasured chain_05/s1: ")) << again.output;
  EXPECT_EQ(b.check().exit_code, 2);
}

TEST(ProveCmd, NgspiceThatCannotStartLeavesTheRunFolderAsItWas) {
  Bench b({"rc1", "chain_05"});
  ASSERT_EQ(b.prove().exit_code, 0);
  const std::string log = b.run("ngspice.log"), measured = b.run("measured.csv"), deck = b.run("decks/chain_05.step.sp");
  ASSERT_FALSE(log.empty());
  b.replace_netlist("chain_05", "chain_05_changed.sp");
  const auto r = b.prove("TLA_NGSPICE='" + b.dir.path + "/no-ngspice'");
  EXPECT_EQ(r.exit_code, 2) << r.output;
  EXPECT_TRUE(test::has(r.output, "cannot start ngspice: TLA_NGSPICE=" + b.dir.path + "/no-ngspice is not an executable file"))
      << r.output;
  EXPECT_EQ(b.run("ngspice.log"), log);
  EXPECT_EQ(b.run("measured.csv"), measured);
  EXPECT_EQ(b.run("decks/chain_05.step.sp"), deck);
  // The earlier rows stay, but the changed netlist refuses them.
  EXPECT_EQ(b.check().exit_code, 2);
}

TEST(ProveCmd, AMissingNetlistIsRefusedBeforeTheDecksAreTouched) {
  Bench b({"rc1", "chain_05"});
  ASSERT_EQ(b.prove().exit_code, 0);
  const std::string measured = b.run("measured.csv"), deck = b.run("decks/rc1.step.sp");
  fs::remove(b.dir.path + "/cases/chain_05.sp");
  const auto r = b.prove();
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_TRUE(test::has(r.output, "no SPICE netlist for tree chain_05")) << r.output;
  EXPECT_EQ(b.run("decks/rc1.step.sp"), deck);
  EXPECT_EQ(b.run("measured.csv"), measured);
  const auto checked = b.check();
  EXPECT_EQ(checked.exit_code, 2);
  EXPECT_TRUE(test::has(checked.output, "unmeasured chain_05/s1: its NAME.sp cases/chain_05.sp is absent")) << checked.output;
}

TEST(ProveCmd, AStoppedRunLeavesNothingThatPasses) {
  Bench b({"rc1", "chain_05"});
  ASSERT_EQ(b.prove().exit_code, 0);
  const auto stopped = b.prove("TLA_NGSPICE='" + test::source_dir() + "/tests/cases/proof/stop_ngspice.sh'");
  EXPECT_NE(stopped.exit_code, 0);
  EXPECT_FALSE(fs::exists(b.dir.path + "/run/measured.csv"));
  const auto checked = b.check();
  EXPECT_EQ(checked.exit_code, 2) << checked.output;
  EXPECT_TRUE(test::has(checked.output, "measured.csv")) << checked.output;
}

TEST(ProveCmd, AProgramThatWritesNoLogMeasuresNothing) {
  // The earlier run's ngspice.log must not be read as this run's.
  Bench b({"rc1", "chain_05"});
  ASSERT_EQ(b.prove().exit_code, 0);
  const auto r = b.prove("TLA_NGSPICE=true");
  EXPECT_EQ(r.exit_code, 2) << r.output;
  EXPECT_TRUE(test::has(r.output, "unmeasured rc1/s1: no run")) << r.output;
  EXPECT_EQ(b.check().exit_code, 2);
}

TEST(ProveCmd, ANetlistFaultShowsTheTreeAndNgspicesMessage) {
  Bench b({"rc1", "chain_05"});
  b.replace_netlist("chain_05", "chain_05_bad_line.sp");
  const auto r = b.prove();
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_TRUE(test::has(r.output, "unmeasured chain_05/s1: ngspice: Warning: 'r4 n3 s1' is not a valid resistor instance line, ignored!"))
      << r.output;
  const auto checked = b.check();
  EXPECT_EQ(checked.exit_code, 2);
  EXPECT_TRUE(test::has(checked.output, "unmeasured chain_05/s1: ngspice: Warning: 'r4 n3 s1' is not a valid resistor instance line"))
      << checked.output;
}
