// Tests of the run folders
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>

#include <sys/wait.h>
#include <unistd.h>

#include "spice/runner.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

using namespace tla;

namespace {

spice::RunSpec rc_spec(const std::string& id, const std::string& c) {
  spice::RunSpec spec;
  spec.id = id;
  spec.deck = "* runner test: one RC\nV1 in 0 PWL(0 0 1p 1)\nR1 in out 1k\nC1 out 0 " + c +
              "\n.control\ntran 1p 100.37p\nlet points = length(time)\nlet t_last = time[points - 1]\n"
              "echo \"POINTS $&points $&t_last\"\nmeas tran t50 trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1\n.endc\n.end\n";
  spec.figures = {"t50"};
  spec.tstop_ps = 100;
  return spec;
}

void run_jobs(const std::string& jobs) {
  std::ifstream in(jobs);
  for (std::string line; std::getline(in, line);) ASSERT_EQ(std::system(line.c_str()), 0) << line;
}

}  // namespace

TEST(Runner, PlannedRunsAreCollectedOnceTheyHaveRun) {
  const std::string dir = test::temp_dir("runner");
  const std::vector<spice::RunSpec> specs = {rc_spec("a", "10f"), rc_spec("b", "20f")};
  spice::RunLimits plan;
  plan.mode = spice::RunMode::plan;
  plan.jobs = dir + "/jobs.txt";
  EXPECT_TRUE(spice::run_all(dir + "/runs", specs, plan, "plan").empty());
  const std::string jobs = read_text_file(plan.jobs);
  EXPECT_EQ(std::count(jobs.begin(), jobs.end(), '\n'), 2);
  EXPECT_NE(jobs.find("ngspice -b -o ngspice.log deck.sp"), std::string::npos);

  spice::RunLimits collect;
  collect.mode = spice::RunMode::collect;
  EXPECT_THROW(spice::run_all(dir + "/runs", specs, collect, "collect"), RunError);  // planned, not run
  run_jobs(plan.jobs);
  const auto f = spice::run_all(dir + "/runs", specs, collect, "collect");
  // t50 of an RC: ln 2 * RC after the step's midpoint, 6.93 ps and 13.86 ps
  EXPECT_NEAR(f.at("a").at("t50") * 1e12, 6.93, 0.05);
  EXPECT_NEAR(f.at("b").at("t50") * 1e12, 13.86, 0.05);
  // Collected folders are finished: a local run reads them and runs nothing
  spice::RunCount count;
  spice::run_all(dir + "/runs", specs, {}, "again", &count);
  EXPECT_EQ(count.run, 0u);
  EXPECT_EQ(count.reused, 2u);
  std::filesystem::remove_all(dir);
}

TEST(Runner, ADeckChangedSincePlannedIsNotCollected) {
  const std::string dir = test::temp_dir("runner");
  spice::RunLimits plan;
  plan.mode = spice::RunMode::plan;
  plan.jobs = dir + "/jobs.txt";
  spice::run_all(dir + "/runs", {rc_spec("a", "10f")}, plan, "plan");
  run_jobs(plan.jobs);
  spice::RunLimits collect;
  collect.mode = spice::RunMode::collect;
  try {
    spice::run_all(dir + "/runs", {rc_spec("a", "11f")}, collect, "collect");
    FAIL();
  } catch (const RunError& e) {
    EXPECT_NE(std::string(e.what()).find("changed since it was planned"), std::string::npos) << e.what();
  }
  EXPECT_THROW(spice::run_all(dir + "/runs", {rc_spec("c", "10f")}, collect, "collect"), RunError);  // never planned
  std::filesystem::remove_all(dir);
}

// A run whose figures parse but fail the caller's check (an output not settled) is a failure, and its folder is
// not stored as finished: the next run makes it again instead of reading it.
TEST(Runner, FiguresThatFailTheCallersCheckAreNeverStored) {
  const std::string dir = test::temp_dir("runner");
  auto spec = rc_spec("a", "10f");
  spec.check = [](const std::map<std::string, double>& figures) {
    if (figures.at("t50") > 5e-12) throw RunError("t50 over 5 ps: the output had not settled");
  };
  try {
    spice::run_all(dir + "/runs", {spec}, {}, "check");
    FAIL() << "a run that failed its check was taken";
  } catch (const RunError& e) {
    EXPECT_NE(std::string(e.what()).find("had not settled"), std::string::npos) << e.what();
  }
  EXPECT_FALSE(std::filesystem::exists(dir + "/runs/a"));

  // A check that passes stores the folder; the next run reuses it
  spec.check = [](const std::map<std::string, double>& figures) {
    if (figures.at("t50") > 8e-12) throw RunError("t50 over 8 ps");
  };
  spice::RunCount count;
  spice::run_all(dir + "/runs", {spec}, {}, "check", &count);
  EXPECT_EQ(count.run, 1u);
  EXPECT_TRUE(std::filesystem::exists(dir + "/runs/a/figures.csv"));
  spice::run_all(dir + "/runs", {spec}, {}, "check", &count);
  EXPECT_EQ(count.reused, 1u);

  // A stored folder whose figures the check now refuses is not reused: it runs again and fails
  spec.check = [](const std::map<std::string, double>& figures) {
    if (figures.at("t50") > 5e-12) throw RunError("t50 over 5 ps");
  };
  count = {};
  EXPECT_THROW(spice::run_all(dir + "/runs", {spec}, {}, "check", &count), RunError);
  EXPECT_EQ(count.run, 1u);
  EXPECT_EQ(count.reused, 0u);
  std::filesystem::remove_all(dir);
}

// A RetryError from the check is a failure unless the caller collects the retried runs: then its id and reason are
// handed back, the other runs' figures are returned, and the retried run's folder is not stored as finished.
TEST(Runner, ARetriedRunIsHandedBackOnlyWhereTheCallerCollectsThem) {
  const std::string dir = test::temp_dir("runner");
  auto slow = rc_spec("slow", "10f"), fast = rc_spec("fast", "1f");
  for (auto* spec : {&slow, &fast})
    spec->check = [](const std::map<std::string, double>& figures) {
      if (figures.at("t50") > 5e-12) throw RetryError("t50 over 5 ps: the output had not settled");
    };
  EXPECT_THROW(spice::run_all(dir + "/runs", {slow, fast}, {}, "retry"), RunError);

  std::map<std::string, std::string> retried;
  spice::RunLimits limits;
  limits.retried = &retried;
  const auto results = spice::run_all(dir + "/runs", {slow, fast}, limits, "retry");
  EXPECT_EQ(results.count("fast"), 1u);
  EXPECT_EQ(results.count("slow"), 0u);
  ASSERT_EQ(retried.size(), 1u);
  EXPECT_NE(retried.at("slow").find("had not settled"), std::string::npos) << retried.at("slow");
  EXPECT_FALSE(std::filesystem::exists(dir + "/runs/slow"));
  EXPECT_TRUE(std::filesystem::exists(dir + "/runs/fast/figures.csv"));
  std::filesystem::remove_all(dir);
}

// A finished folder whose deck changed is run again, never read.
TEST(Runner, AFinishedFolderWhoseDeckChangedRunsAgain) {
  const std::string dir = test::temp_dir("runner");
  spice::run_all(dir + "/runs", {rc_spec("a", "10f")}, {}, "first");
  spice::RunCount count;
  const auto f = spice::run_all(dir + "/runs", {rc_spec("a", "20f")}, {}, "changed", &count);
  EXPECT_EQ(count.run, 1u);
  EXPECT_EQ(count.reused, 0u);
  EXPECT_NEAR(f.at("a").at("t50") * 1e12, 13.86, 0.05);
  std::filesystem::remove_all(dir);
}

// A finished folder whose figures.csv was cut is run again, never read.
TEST(Runner, AFinishedFolderWithACutFiguresFileRunsAgain) {
  const std::string dir = test::temp_dir("runner");
  const auto spec = rc_spec("a", "10f");
  spice::run_all(dir + "/runs", {spec}, {}, "first");
  const std::string figures = dir + "/runs/a/figures.csv";
  const std::string text = read_text_file(figures);
  test::write_temp(dir + "/runs/a", "figures.csv", text.substr(0, text.find("# end")));
  spice::RunCount count;
  const auto f = spice::run_all(dir + "/runs", {spec}, {}, "again", &count);
  EXPECT_EQ(count.run, 1u);
  EXPECT_NEAR(f.at("a").at("t50") * 1e12, 6.93, 0.05);
  EXPECT_EQ(read_text_file(figures), text);
  std::filesystem::remove_all(dir);
}

// Folders ID.tmp.PID of processes that no longer run are removed before the runs; a running process keeps its own.
TEST(Runner, RemovesTheTemporariesOfStoppedRunsOnly) {
  const std::string dir = test::temp_dir("runner");
  namespace fs = std::filesystem;
  // A process that has ended, and a number above any process id
  const pid_t child = fork();
  if (child == 0) _exit(0);
  ASSERT_GT(child, 0);
  int status = 0;
  waitpid(child, &status, 0);
  for (const std::string& name : {"a.tmp." + std::to_string(child), std::string("b.tmp.999999999"), "c.tmp." + std::to_string(getpid()),
                                 "d.tmp." + std::to_string(getppid()), std::string("e.tmp")})
    fs::create_directories(dir + "/runs/sub/" + name);
  test::write_temp(dir + "/runs/sub", "f.tmp.999999999", "a file, not a run folder");

  spice::RunLimits plan;
  plan.mode = spice::RunMode::plan;
  plan.jobs = dir + "/jobs.txt";
  spice::run_all(dir + "/runs", {rc_spec("sub/x", "10f")}, plan, "plan");
  EXPECT_FALSE(fs::exists(dir + "/runs/sub/a.tmp." + std::to_string(child)));
  EXPECT_FALSE(fs::exists(dir + "/runs/sub/b.tmp.999999999"));
  EXPECT_TRUE(fs::exists(dir + "/runs/sub/c.tmp." + std::to_string(getpid())));
  EXPECT_TRUE(fs::exists(dir + "/runs/sub/d.tmp." + std::to_string(getppid())));
  EXPECT_TRUE(fs::exists(dir + "/runs/sub/e.tmp"));
  EXPECT_TRUE(fs::exists(dir + "/runs/sub/f.tmp.999999999"));
  EXPECT_TRUE(fs::exists(dir + "/runs/sub/x.plan/deck.sp"));
  EXPECT_EQ(spice::remove_stale_temporaries(dir + "/runs/sub"), 0u);
  EXPECT_EQ(spice::remove_stale_temporaries(dir + "/none"), 0u);
  std::filesystem::remove_all(dir);
}
