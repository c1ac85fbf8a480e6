// Tests of the command-line helpers
#include <gtest/gtest.h>

#include <cmath>

#include "util/cli.hpp"

using namespace tla;

TEST(Options, RequirePositive) {
  EXPECT_NO_THROW(require_positive({10, 80, 1e-9}, "slew"));
  EXPECT_NO_THROW(require_positive({}, "slew"));
  for (double bad : {0.0, -1e-9, -80.0, std::nan(""), HUGE_VAL}) EXPECT_THROW(require_positive({10, bad}, "slew"), std::exception) << bad;
}
