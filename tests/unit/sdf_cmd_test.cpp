// Tests of tla sdf and tla check sdf
#include <gtest/gtest.h>
#include <sys/wait.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "scratch_dir.hpp"
#include "test_util.hpp"

using namespace tla;
namespace fs = std::filesystem;

namespace {

// Runs a command line in folder, its output into out.
test::TlaRun run_in(const std::string& folder, const std::string& command, const std::string& out) {
  const int status = std::system(("cd '" + folder + "' && " + command + " > '" + out + "' 2>&1").c_str());
  test::TlaRun r;
  r.exit_code = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  r.output = test::slurp(folder + "/" + out);
  return r;
}

// Committed trees proved in ngspice, their SDF written, in a folder of their own.
struct Bench {
  explicit Bench(const std::vector<std::string>& trees) : dir("sdf"), names(trees) {
    fs::create_directories(dir.path + "/cases");
    for (const auto& t : trees)
      for (const char* ext : {".spef", ".sp", ".v"})
        fs::copy_file(test::source_dir() + "/tests/cases/rc/" + t + ext, dir.path + "/cases/" + t + ext);
    EXPECT_EQ(test::run_tla(dir.path, "elmore --cases cases --out elmore.csv").exit_code, 0);
    const auto proved = test::run_tla(dir.path, "prove --elmore elmore.csv --cases cases --out run --decks '" + test::source_dir() + "/decks'");
    EXPECT_EQ(proved.exit_code, 0) << proved.output;
    const auto written = test::run_tla(dir.path, "sdf --cases cases --out sdf");
    EXPECT_EQ(written.exit_code, 0) << written.output;
  }
  // OpenSTA's own session over every tree, as `make sdf` runs it.
  test::TlaRun read() {
    std::string list;
    for (const auto& n : names) list += n + " ";
    std::cout << "running: sta sta/read_sdf.tcl on " << list << "\n";
    return run_in(dir.path,
                  "TLA_LIBERTY='" + test::source_dir() + "/sta/ports_only.lib' TLA_TREES=cases TLA_SDF=sdf TLA_NAMES='" + list +
                      "' sta -no_init -exit '" + test::source_dir() + "/sta/read_sdf.tcl'",
                  "read_sdf.log");
  }
  test::TlaRun check() { return test::run_tla(dir.path, "check sdf --sdf sdf --log read_sdf.log --measured run/measured.csv --cases cases"); }
  void replace_sdf(const std::string& tree, const std::string& committed) {
    fs::copy_file(test::source_dir() + "/tests/cases/sdf/" + committed, dir.path + "/sdf/" + tree + ".sdf",
                  fs::copy_options::overwrite_existing);
  }
  test::ScratchDir dir;
  std::vector<std::string> names;
};

}  // namespace

TEST(SdfCmd, EveryTreeIsReadByOpenStaAndHeldToTheProof) {
  Bench b({"rc1", "chain_12", "unbal_05_r2"});
  const auto read = b.read();
  EXPECT_EQ(read.exit_code, 0) << read.output;
  const auto checked = b.check();
  EXPECT_EQ(checked.exit_code, 0) << checked.output;
  for (const char* line : {"sdf_trees = 3\n", "sdf_sinks = 5\n", "sdf_sinks_missing = 0\n", "sdf_sinks_unchecked = 0\n",
                           "sdf_sta_trees_read = 3\n", "sdf_sta_arcs_equal = 5\n", "sdf_sta_warnings = 0\n", "sdf_sta_misses = 0\n"})
    EXPECT_TRUE(test::has(checked.output, line)) << line << checked.output;
  // OpenSTA's own report of rc1's arc shows T_D = 924.622 ohm * 2 fF = 1.849244 ps.
  EXPECT_TRUE(test::has(read.output, "tla_edge in s1 rise 1.8492")) << read.output;
}

TEST(SdfCmd, AnSdfMissingASinkFails) {
  Bench b({"rc1", "unbal_05_r2"});
  b.replace_sdf("unbal_05_r2", "unbal_05_r2_missing_s2.sdf");
  b.read();
  const auto checked = b.check();
  EXPECT_EQ(checked.exit_code, 1) << checked.output;
  EXPECT_TRUE(test::has(checked.output, "miss sdf_sink unbal_05_r2/s2: no INTERCONNECT from in")) << checked.output;
  EXPECT_TRUE(test::has(checked.output, "miss sdf_sta unbal_05_r2: OpenSTA annotated 2 net arcs, left 1 unannotated")) << checked.output;
  EXPECT_TRUE(test::has(checked.output, "sdf_sinks_missing = 1\n")) << checked.output;
}

TEST(SdfCmd, AGarbledSdfFails) {
  Bench b({"rc1", "unbal_05_r2"});
  b.replace_sdf("unbal_05_r2", "unbal_05_r2_garbled.sdf");
  const auto read = b.read();
  EXPECT_TRUE(test::has(read.output, "line 17, syntax error")) << read.output;
  const auto checked = b.check();
  EXPECT_EQ(checked.exit_code, 2) << checked.output;
  EXPECT_TRUE(test::has(checked.output, "sdf/unbal_05_r2.sdf:17: the delay value")) << checked.output;
}

TEST(SdfCmd, MissingInputsFail) {
  Bench b({"rc1", "unbal_05_r2"});
  b.read();
  ASSERT_EQ(b.check().exit_code, 0);
  fs::rename(b.dir.path + "/read_sdf.log", b.dir.path + "/read_sdf.kept");
  const auto no_log = b.check();
  EXPECT_EQ(no_log.exit_code, 2);
  EXPECT_TRUE(test::has(no_log.output, "read_sdf.log:0: cannot read the file")) << no_log.output;
  fs::rename(b.dir.path + "/read_sdf.kept", b.dir.path + "/read_sdf.log");
  fs::remove(b.dir.path + "/sdf/rc1.sdf");
  const auto no_sdf = b.check();
  EXPECT_EQ(no_sdf.exit_code, 2);
  EXPECT_TRUE(test::has(no_sdf.output, "sdf/rc1.sdf:0: cannot read the file")) << no_sdf.output;
  ASSERT_EQ(test::run_tla(b.dir.path, "sdf --cases cases --out sdf").exit_code, 0);
  fs::remove(b.dir.path + "/run/measured.csv");
  EXPECT_EQ(b.check().exit_code, 2);
}

TEST(SdfCmd, AStaleProofLeavesTheSinksUnchecked) {
  Bench b({"rc1", "chain_05"});
  b.read();
  fs::copy_file(test::source_dir() + "/tests/cases/proof/chain_05_changed.sp", b.dir.path + "/cases/chain_05.sp",
                fs::copy_options::overwrite_existing);
  const auto checked = b.check();
  EXPECT_EQ(checked.exit_code, 2) << checked.output;
  EXPECT_TRUE(test::has(checked.output, "unchecked chain_05/s1: its NAME.sp cases/chain_05.sp changed since it was measured"))
      << checked.output;
}
