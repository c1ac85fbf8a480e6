// Tests of the bilinear lookup
#include <gtest/gtest.h>

#include "liberty/table.hpp"
#include "util/error.hpp"

using namespace tla;

namespace {

liberty::Table table() {
  liberty::Table t;
  t.index_1 = {10, 20, 40};
  t.index_2 = {1, 2, 4};
  t.values = {{10, 12, 17}, {15, 18, 25}, {22, 27, 39}};
  return t;
}

}  // namespace

TEST(Table, OnTheGrid) {
  EXPECT_DOUBLE_EQ(table().lookup(20, 2), 18);
  EXPECT_DOUBLE_EQ(table().lookup(40, 4), 39);
}

TEST(Table, OffTheGridInBothAxes) {
  // x1 = 15 (halfway 10..20), x2 = 1.5 (halfway 1..2): mean of 10, 12, 15, 18
  EXPECT_DOUBLE_EQ(table().lookup(15, 1.5), 13.75);
  // x1 = 12 (a = 0.2), x2 = 1.25 (b = 0.25): 0.6*10 + 0.15*15 + 0.2*12 + 0.05*18
  EXPECT_DOUBLE_EQ(table().lookup(12, 1.25), 11.55);
}

TEST(Table, InTheLastInterval) {
  // x1 = 30 (a = 0.5 in 20..40), x2 = 3 (b = 0.5 in 2..4): mean of 18, 25, 27, 39
  EXPECT_DOUBLE_EQ(table().lookup(30, 3), 27.25);
  // x1 = 35 (a = 0.75), x2 = 2.5 (b = 0.25): 0.1875*18 + 0.5625*27 + 0.0625*25 + 0.1875*39
  EXPECT_DOUBLE_EQ(table().lookup(35, 2.5), 27.4375);
}

TEST(Table, PastTheLastIndexExtrapolates) {
  // x2 = 6 (b = 2 in 2..4) at x1 = 40: 27 + 2*(39 - 27)
  EXPECT_DOUBLE_EQ(table().lookup(40, 6), 51);
}

TEST(Table, RefusesABadShape) {
  auto t = table();
  t.index_1 = {10, 10, 40};
  EXPECT_THROW(t.check("t"), InputError);
  t = table();
  t.values.pop_back();
  EXPECT_THROW(t.check("t"), InputError);
  t = table();
  t.index_2 = {1};
  t.values = {{1}, {2}, {3}};
  EXPECT_THROW(t.check("t"), InputError);
}
