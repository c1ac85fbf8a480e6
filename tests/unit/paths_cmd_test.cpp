// Tests of tla paths
#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include "scratch_dir.hpp"
#include "test_util.hpp"

using namespace tla;
namespace fs = std::filesystem;

// A slew of 0 or under is refused as the options are read, before any file is read or written.
TEST(PathsCmd, RefusesASlewNotOverZeroAtOnce) {
  test::ScratchDir dir("paths-cmd");
  for (const std::string slew : {"--slew 0", "--slew=-5", "--slew 10 0"}) {
    const auto r = test::run_tla(dir.path, "paths run --out out --design none " + slew);
    EXPECT_EQ(r.exit_code, 2) << slew;
    EXPECT_TRUE(test::has(r.output, "every value must be a number over 0")) << slew << ": " << r.output;
  }
  EXPECT_FALSE(fs::exists(dir.path + "/out"));
  // Just over 0 passes the option and fails later, on the missing design
  const auto r = test::run_tla(dir.path, "paths run --out out --design none --slew 0.001");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_FALSE(test::has(r.output, "every value must be")) << r.output;
}
