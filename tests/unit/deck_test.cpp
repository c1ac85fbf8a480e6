// Tests of the deck templates
#include <gtest/gtest.h>

#include "spice/deck.hpp"
#include "util/error.hpp"

using namespace tla;

TEST(Deck, FillsPlaceholders) {
  const std::string out = spice::fill("V1 in 0 PWL(0 0 {t_r} {vdd})\n.param x={2*y}\n", {{"t_r", "1p"}, {"vdd", "0.7"}}, "t.sp");
  EXPECT_EQ(out, "V1 in 0 PWL(0 0 1p 0.7)\n.param x={2*y}\n");
}

TEST(Deck, RefusesAMissingValue) {
  try {
    spice::fill("a\n{t_r}\n", {}, "t.sp");
    FAIL();
  } catch (const InputError& e) {
    EXPECT_EQ(e.line(), 2);
  }
}

TEST(Deck, RefusesAnUnusedValue) {
  EXPECT_THROW(spice::fill("{a}\n", {{"a", "1"}, {"b", "2"}}, "t.sp"), InputError);
}

TEST(Deck, RefusesAMissingTemplate) {
  EXPECT_THROW(spice::read_template("/nonexistent/deck.sp"), InputError);
}
