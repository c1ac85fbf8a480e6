// Tests of Liberty expressions
#include <gtest/gtest.h>

#include "char/logic.hpp"
#include "util/error.hpp"

using namespace tla;

TEST(Logic, OperatorsAndPrecedence) {
  const std::map<std::string, bool> v = {{"D", true}, {"SE", false}, {"SI", false}};
  EXPECT_TRUE(chr::evaluate("D", v));
  EXPECT_FALSE(chr::evaluate("!D", v));
  EXPECT_FALSE(chr::evaluate("D'", v));
  EXPECT_TRUE(chr::evaluate("(SE * SI) + (!SE * D)", v));
  EXPECT_TRUE(chr::evaluate("SE & SI | D", v));   // and binds tighter than or
  EXPECT_FALSE(chr::evaluate("SE & (SI | D)", v));
  EXPECT_TRUE(chr::evaluate("D ^ SE", v));
  EXPECT_FALSE(chr::evaluate("D SE", v));         // a space is an and
  EXPECT_TRUE(chr::evaluate("1", {}));
}

TEST(Logic, ScanFlopNextStateSelectsByScanEnable) {
  for (int se = 0; se < 2; ++se)
    for (int si = 0; si < 2; ++si)
      for (int d = 0; d < 2; ++d)
        EXPECT_EQ(chr::evaluate("(SE * SI) + (!SE * D)", {{"SE", se}, {"SI", si}, {"D", d}}), se ? si == 1 : d == 1);
}

TEST(Logic, RefusesUnknownNamesAndGarbledText) {
  EXPECT_THROW(chr::evaluate("D * Q", {{"D", true}}), InputError);
  EXPECT_THROW(chr::evaluate("(D", {{"D", true}}), InputError);
  EXPECT_THROW(chr::evaluate("D +", {{"D", true}}), InputError);
  EXPECT_THROW(chr::evaluate("D ) ", {{"D", true}}), InputError);
  EXPECT_THROW(chr::check_names("CLK & IQ", {"CLK"}, "cat.json"), InputError);
  EXPECT_NO_THROW(chr::check_names("CLK & IQ", {"CLK", "IQ"}, "cat.json"));
}

TEST(Logic, StatetableOfTheClockGatesLatch) {
  EXPECT_EQ(chr::latch_statetable({"CLK", "ENA", "SE"}, "!CLK", "ENA | SE"),
            (std::vector<std::string>{"L L L : - : L", "L L H : - : H", "L H L : - : H", "L H H : - : H", "H - - : - : N"}));
  // An enable on the last input puts the no-change rows between the open ones
  EXPECT_EQ(chr::latch_statetable({"D", "G"}, "G", "D"),
            (std::vector<std::string>{"- L : - : N", "L H : - : L", "H H : - : H"}));
  EXPECT_THROW(chr::latch_statetable({}, "G", "D"), InputError);
  EXPECT_THROW(chr::latch_statetable({"G"}, "G", "D"), InputError);

  // One input is the least a statetable takes, 16 the most
  EXPECT_EQ(chr::latch_statetable({"G"}, "G", "G"), (std::vector<std::string>{"L : - : N", "H : - : H"}));
  std::vector<std::string> seventeen;
  for (int i = 0; i < 17; ++i) seventeen.push_back("I" + std::to_string(i));
  EXPECT_THROW(chr::latch_statetable(seventeen, "I0", "I1"), InputError);
}
