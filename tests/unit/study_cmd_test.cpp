// Tests of tla audit and tla audit-report
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include "scratch_dir.hpp"
#include "study/findings.hpp"
#include "study/study_set.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"

using namespace tla;
namespace fs = std::filesystem;

// tla audit stops before any run on a missing wire.csv or library, a garbled tree, a missing tree or header; tla audit-report
// on a missing or garbled findings.csv.
TEST(AuditCmd, RefusesAMissingOrGarbledInput) {
  test::ScratchDir dir("audit-cmd");
  const std::string src = test::source_dir();
  ASSERT_EQ(test::run_tla(dir.path, "intake --catalogue '" + src + "/cells/asap7_seq.json' --out cells --check-deck '" + src +
                                  "/decks/intake_check.sp'")
                .exit_code,
            0);
  const std::string common = "audit --catalogue '" + src + "/cells/asap7_seq.json' --cells cells --deck '" + src +
                             "/decks/audit_tree.sp' --sta-script '" + src + "/sta/audit_tree.tcl' --port-deck '" + src +
                             "/decks/audit_port.sp' --port-script '" + src + "/sta/audit_port.tcl' --slew 10 --workers 1 --out out ";
  const std::string cases = "--cases '" + src + "/tests/cases/rc' ";
  ASSERT_EQ(test::run_tla(dir.path, "wire " + cases + "--out wire").exit_code, 0);

  // A missing wire.csv is refused
  auto r = test::run_tla(dir.path, common + cases + "--libs '" + src + "/liberty' --tree chain_03 --wire nowire");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_NE(r.output.find("no wire.csv (run tla wire)"), std::string::npos) << r.output;

  // A slew at or under 0 is refused before anything is written
  for (const char* slew : {"0", "-5"}) {
    auto refused = test::run_tla(dir.path, common + cases + "--wire wire --libs '" + src + "/liberty' --tree chain_03 --slew=" + slew);
    EXPECT_EQ(refused.exit_code, 2);
    EXPECT_NE(refused.output.find("every value must be a number over 0"), std::string::npos) << refused.output;
    EXPECT_FALSE(fs::exists(dir.path + "/out"));
  }

  r = test::run_tla(dir.path, common + cases + "--wire wire --libs nolibs --tree chain_03");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_NE(r.output.find("cannot open the library"), std::string::npos);

  r = test::run_tla(dir.path, common + cases + "--wire wire --libs '" + src + "/liberty' --tree no_such_tree");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_NE(r.output.find("no_such_tree.spef"), std::string::npos);

  fs::create_directories(dir.path + "/garbled");
  std::string text = test::slurp(src + "/tests/cases/rc/chain_03.spef");
  text.replace(text.find("*RES\n1 in chain_03:1 188.502132679"), 34, "*RES\n1 in chain_03:1 188.5o2132679");
  std::ofstream(dir.path + "/garbled/chain_03.spef") << text;
  r = test::run_tla(dir.path, common + "--cases garbled --wire wire --libs '" + src + "/liberty'");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_NE(r.output.find("garbled/chain_03.spef:"), std::string::npos);

  fs::remove(dir.path + "/cells/tt/header.json");
  r = test::run_tla(dir.path, common + cases + "--wire wire --libs '" + src + "/liberty' --tree chain_03");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_FALSE(fs::exists(dir.path + "/out/tt/findings.csv"));

  r = test::run_tla(dir.path, "audit-report --findings out/none.csv --corner tt --out report.md --made-by x");
  EXPECT_EQ(r.exit_code, 2);
  std::ofstream(dir.path + "/bad.csv") << "cell,arc\nA,B\n";
  r = test::run_tla(dir.path, "audit-report --findings bad.csv --corner tt --out report.md --made-by x");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_FALSE(fs::exists(dir.path + "/report.md"));
}

// A folder holding one SPEF of 17 significant digits, with a node of two *CAP lines, runs through tla audit for
// one cell and the port at one slew and through tla elmore. A run of chosen cells writes to build/audit-subset and
// says so, a second run says that it replaced the findings, and an unknown or uncharacterised cell is refused
// before any run. tla audit-report makes its own made-by line and writes one plot per predictor beside the report.
TEST(AuditCmd, SeventeenDigitSpefRunsThrough) {
  test::ScratchDir dir("audit-digits");
  const std::string src = test::source_dir();
  ASSERT_EQ(test::run_tla(dir.path, "intake --catalogue '" + src + "/cells/asap7_seq.json' --out cells --check-deck '" + src +
                                  "/decks/intake_check.sp'")
                .exit_code,
            0);
  const std::string common = "audit --cells cells --libs '" + src + "/liberty' --deck '" + src + "/decks/audit_tree.sp' --sta-script '" +
                             src + "/sta/audit_tree.tcl' --port-deck '" + src + "/decks/audit_port.sp' --port-script '" + src +
                             "/sta/audit_port.tcl' --workers 1 --slew 80 --cases '" + src + "/tests/cases/spef/digits17' --wire wire ";
  const std::string catalogue = "--catalogue '" + src + "/cells/asap7_seq.json' ";
  ASSERT_EQ(test::run_tla(dir.path, "wire --cases '" + src + "/tests/cases/spef/digits17' --out wire").exit_code, 0);

  // Refuse a cell the catalogue lacks, or one it does not mark as characterised
  auto r = test::run_tla(dir.path, common + catalogue + "--cell NOCELL_ASAP7_75t_R --cell port");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_NE(r.output.find("no cell NOCELL_ASAP7_75t_R in the catalogue"), std::string::npos);
  std::string text = test::slurp(src + "/cells/asap7_seq.json");
  const auto at = text.find("\"characterised\": true", text.find("\"name\": \"DFFLQx4_ASAP7_75t_R\""));
  text.replace(at, 21, "\"characterised\": false");
  std::ofstream(dir.path + "/catalogue.json") << text;
  r = test::run_tla(dir.path, common + "--catalogue catalogue.json --cell DFFLQx4_ASAP7_75t_R");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_NE(r.output.find("DFFLQx4_ASAP7_75t_R is not characterised"), std::string::npos);
  EXPECT_FALSE(fs::exists(dir.path + "/build"));

  // Run one cell and the port, twice
  r = test::run_tla(dir.path, common + catalogue + "--cell DFFHQNx2_ASAP7_75t_R --cell port");
  ASSERT_EQ(r.exit_code, 0);
  EXPECT_NE(r.output.find("writes to build/audit-subset, not to the main job's build/audit"), std::string::npos);
  EXPECT_EQ(r.output.find("replacing"), std::string::npos);
  EXPECT_NE(r.output.find("audit_acausal_dmp_ceff_two_pole = 0"), std::string::npos);
  const auto findings = study::read_findings(dir.path + "/build/audit-subset/tt/findings.csv");
  // 3 sinks, 2 edges, 6 predictors for the cell and 4 for the port (P4 is the cell's alone)
  ASSERT_EQ(findings.size(), 60u);
  EXPECT_EQ(std::count_if(findings.begin(), findings.end(), [](const study::Finding& f) { return f.is_port(); }), 24);
  EXPECT_EQ(std::count_if(findings.begin(), findings.end(), [](const study::Finding& f) { return f.predictor == "P4_played"; }), 6);
  for (const auto& f : findings) EXPECT_EQ(f.tree, "star_08d");

  // The set's cost stands beside its findings, and counts them
  const auto run = study::read_study_run(dir.path + "/build/audit-subset/tt/run.csv");
  EXPECT_EQ(run.flavour, "R");
  EXPECT_EQ(run.corner, "tt");
  EXPECT_EQ(run.findings, 60);
  EXPECT_EQ(run.workers, 1);
  EXPECT_EQ(run.sta_sessions, 6);
  EXPECT_GT(run.ngspice_cpu_s, 0);
  EXPECT_NE(r.output.find("audit: set R/tt, 1 workers"), std::string::npos) << r.output;
  r = test::run_tla(dir.path, common + catalogue + "--cell DFFHQNx2_ASAP7_75t_R --cell port");
  ASSERT_EQ(r.exit_code, 0);
  EXPECT_NE(r.output.find("(replacing the findings.csv that was there)"), std::string::npos);
  EXPECT_NE(r.output.find("(3 reused)"), std::string::npos);

  // A run that fails (ngspice not found) leaves no findings behind for a report to take
  fs::create_directories(dir.path + "/failed/tt");
  std::ofstream(dir.path + "/failed/tt/findings.csv") << test::slurp(dir.path + "/build/audit-subset/tt/findings.csv");
  setenv("TLA_NGSPICE", "/nonexistent/ngspice", 1);
  r = test::run_tla(dir.path, common + catalogue + "--cell DFFHQNx2_ASAP7_75t_R --slew 10 --out failed");
  unsetenv("TLA_NGSPICE");
  EXPECT_NE(r.exit_code, 0);
  EXPECT_FALSE(fs::exists(dir.path + "/failed/tt/findings.csv"));
  EXPECT_FALSE(fs::exists(dir.path + "/failed/tt/run.csv"));
  EXPECT_NE(test::run_tla(dir.path, "audit-report --findings failed/tt/findings.csv --out failed.md").exit_code, 0);

  r = test::run_tla(dir.path, "elmore --check --cases '" + src + "/tests/cases/spef/digits17' --out elmore.csv");
  EXPECT_EQ(r.exit_code, 0);
  EXPECT_NE(r.output.find("sinks = 3"), std::string::npos);

  r = test::run_tla(dir.path, "audit-report --findings build/audit-subset/tt/findings.csv --out report/study.md");
  ASSERT_EQ(r.exit_code, 0);
  const std::string md = test::slurp(dir.path + "/report/study.md");
  EXPECT_NE(md.find("\n\nMade by `tla audit-report --findings build/audit-subset/tt/findings.csv --out report/study.md` at "), std::string::npos)
      << md;
  EXPECT_NE(md.find(" with ngspice-"), std::string::npos);
  EXPECT_NE(md.find(" and OpenSTA "), std::string::npos);
  EXPECT_TRUE(fs::exists(dir.path + "/report/study_P1.svg"));
  EXPECT_NE(md.find("![P1: error against ngspice by tree family](study_P1.svg)"), std::string::npos);
  r = test::run_tla(dir.path, "audit-report --findings build/audit-subset/tt/findings.csv --out report/study.md --made-by 'Made by a test.'");
  EXPECT_NE(test::slurp(dir.path + "/report/study.md").find("Made by a test."), std::string::npos);

  // The title names the set of the findings: their folder's, or the one given
  EXPECT_EQ(md.rfind("# Cell drives tree, flavour R, corner tt\n", 0), 0u) << md.substr(0, 80);
  for (const char* folder : {"ss", "moved", "L-tt"}) {
    fs::create_directories(dir.path + "/" + folder);
    fs::copy_file(dir.path + "/build/audit-subset/tt/findings.csv", dir.path + "/" + folder + "/findings.csv");
  }
  r = test::run_tla(dir.path, "audit-report --findings ss/findings.csv --out ss.md --made-by x");
  ASSERT_EQ(r.exit_code, 0) << r.output;
  EXPECT_EQ(test::slurp(dir.path + "/ss.md").rfind("# Cell drives tree, flavour R, corner ss\n", 0), 0u);
  r = test::run_tla(dir.path, "audit-report --findings moved/findings.csv --out moved.md --made-by x");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_TRUE(test::has(r.output, "give the set of its findings with --corner and --flavour")) << r.output;
  EXPECT_FALSE(fs::exists(dir.path + "/moved.md"));
  r = test::run_tla(dir.path, "audit-report --findings moved/findings.csv --corner nokit --out moved.md --made-by x");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_TRUE(test::has(r.output, "the kit has no corner nokit")) << r.output;
  r = test::run_tla(dir.path, "audit-report --findings moved/findings.csv --corner ff --out moved.md --made-by x");
  ASSERT_EQ(r.exit_code, 0) << r.output;
  EXPECT_EQ(test::slurp(dir.path + "/moved.md").rfind("# Cell drives tree, flavour R, corner ff\n", 0), 0u);

  // Findings of the R cells stand for no other flavour, by folder or by option
  fs::remove(dir.path + "/moved.md");
  for (const char* command : {"audit-report --findings L-tt/findings.csv --out moved.md --made-by x",
                              "audit-report --findings moved/findings.csv --corner tt --flavour SL --out moved.md --made-by x"}) {
    r = test::run_tla(dir.path, command);
    EXPECT_EQ(r.exit_code, 2) << command;
    EXPECT_TRUE(test::has(r.output, "is not of flavour")) << r.output;
    EXPECT_FALSE(fs::exists(dir.path + "/moved.md"));
  }
}
