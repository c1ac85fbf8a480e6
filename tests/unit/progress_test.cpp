// Tests of progress lines
#include <gtest/gtest.h>
#include <sched.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cstdio>
#include <sstream>

#include "test_util.hpp"
#include "util/progress.hpp"

using namespace tla;

TEST(Progress, TimeLeftFollowsThePaceSoFar) {
  EXPECT_DOUBLE_EQ(seconds_left(1, 4, 10), 30);
  EXPECT_DOUBLE_EQ(seconds_left(3, 4, 30), 10);
  EXPECT_DOUBLE_EQ(seconds_left(4, 4, 40), 0);
  EXPECT_LT(seconds_left(0, 4, 5), 0);
}

TEST(Progress, TheLineNamesCountElapsedAndLeft) {
  std::ostringstream out;
  Progress p("char DFFHQNx2", 20, "runs", out, std::chrono::seconds(0));
  EXPECT_EQ(p.line(5, 12.4), "char DFFHQNx2: 5 of 20 runs, 12 s, about 37 s left");
  EXPECT_EQ(p.line(0, 3), "char DFFHQNx2: 0 of 20 runs, 3 s");
  p.step();
  p.step();
  EXPECT_EQ(out.str().substr(0, 28), "char DFFHQNx2: 1 of 20 runs,");
  EXPECT_NE(out.str().find("char DFFHQNx2: 2 of 20 runs,"), std::string::npos) << out.str();
}

TEST(Progress, APeriodHoldsLinesBack) {
  std::ostringstream out;
  Progress p("audit", 3, "runs", out, std::chrono::seconds(3600));
  p.step();
  p.step();
  EXPECT_EQ(out.str(), "");
}

TEST(Workers, TheCountFollowsTheAffinity) {
  // A child pinned to one core must count one, as a run under taskset -c 0 does
  const pid_t child = fork();
  ASSERT_GE(child, 0);
  if (child == 0) {
    cpu_set_t one;
    CPU_ZERO(&one);
    CPU_SET(0, &one);
    if (sched_setaffinity(0, sizeof one, &one) != 0) _exit(100);
    _exit(usable_cores() == 1 && resolve_workers(0) == 1 && resolve_workers(3) == 3 ? 0 : 1);
  }
  int status = 0;
  ASSERT_EQ(waitpid(child, &status, 0), child);
  ASSERT_TRUE(WIFEXITED(status));
  EXPECT_EQ(WEXITSTATUS(status), 0);
}

TEST(Command, HelpGoesToStandardOutputAndExitsZero) {
  const std::string out = test::temp_dir("help") + "/help.txt";
  const int rc = std::system(("'" + std::string(TLA_BINARY) + "' --help > '" + out + "' 2>/dev/null").c_str());
  ASSERT_TRUE(WIFEXITED(rc));
  EXPECT_EQ(WEXITSTATUS(rc), 0);
  std::ifstream in(out);
  std::stringstream text;
  text << in.rdbuf();
  EXPECT_EQ(text.str().rfind("usage: tla COMMAND", 0), 0u) << text.str();
  const int none = std::system(("'" + std::string(TLA_BINARY) + "' > /dev/null 2>&1").c_str());
  EXPECT_EQ(WEXITSTATUS(none), 2);
}
