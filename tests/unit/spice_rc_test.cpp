// Tests of NAME.sp against NAME.spef
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <sstream>

#include "rc/spef.hpp"
#include "rc/spice_rc.hpp"
#include "test_util.hpp"
#include "util/error.hpp"

using namespace tla;

TEST(SpiceRc, ReaderValuesEqualTheCommittedSpiceOnEveryCase) {
  int cases = 0;
  const std::string dir = test::source_dir() + "/tests/cases/rc";
  for (const auto& e : std::filesystem::directory_iterator(dir)) {
    if (e.path().extension() != ".spef") continue;
    const auto t = rc::read_spef_file(e.path().string())[0];
    const std::string sp = dir + "/" + t.name + ".sp";
    const auto rc = rc::read_spice_rc(test::slurp(sp), sp);
    ++cases;
    size_t resistors = 0;
    for (size_t k = 1; k < t.nodes.size(); ++k) {
      const std::string a = rc::spice_node(t, t.nodes[k].parent), b = rc::spice_node(t, static_cast<int>(k));
      const std::pair<std::string, std::string> key = std::minmax(a, b);
      const auto it = rc.r_ohm.find(key);
      ASSERT_NE(it, rc.r_ohm.end()) << t.name << " " << key.first << "-" << key.second;
      EXPECT_NEAR(it->second, t.nodes[k].r_parent_ohm, 1e-9 * t.nodes[k].r_parent_ohm) << t.name;
      ++resistors;
    }
    EXPECT_EQ(resistors, rc.r_ohm.size()) << t.name;
    for (size_t k = 0; k < t.nodes.size(); ++k) {
      const double c = t.nodes[k].c_wire_ff + t.nodes[k].c_pin_ff;
      const auto it = rc.c_ff.find(rc::spice_node(t, static_cast<int>(k)));
      if (c == 0) {
        EXPECT_EQ(it, rc.c_ff.end());
        continue;
      }
      ASSERT_NE(it, rc.c_ff.end()) << t.name << " " << t.nodes[k].name;
      EXPECT_NEAR(it->second, c, 1e-9 * c) << t.name << " " << t.nodes[k].name;
    }
  }
  EXPECT_GE(cases, 30);
}

TEST(SpiceRc, Suffixes) {
  double v = 0;
  ASSERT_TRUE(rc::parse_spice_number("1.5f", v));
  EXPECT_DOUBLE_EQ(v, 1.5e-15);
  ASSERT_TRUE(rc::parse_spice_number("2MEG", v));
  EXPECT_DOUBLE_EQ(v, 2e6);
  ASSERT_TRUE(rc::parse_spice_number("3m", v));
  EXPECT_DOUBLE_EQ(v, 3e-3);
  EXPECT_FALSE(rc::parse_spice_number("3q", v));
  EXPECT_FALSE(rc::parse_spice_number("f", v));
}

TEST(SpiceRc, RefusesOtherElements) {
  EXPECT_THROW(rc::read_spice_rc("L1 a b 1n\n", "x.sp"), InputError);
  EXPECT_THROW(rc::read_spice_rc("C1 a b 1f\n", "x.sp"), InputError);
  EXPECT_THROW(rc::read_spice_rc("R1 a b 1x\n", "x.sp"), InputError);
}

TEST(SpiceRc, PinNodes) {
  EXPECT_EQ(rc::spice_pin_node("s1"), "s1");
  EXPECT_EQ(rc::spice_pin_node("out_2"), "out_2");
  EXPECT_EQ(rc::spice_pin_node("s_1_"), "s_1_");
  EXPECT_EQ(rc::spice_pin_node("s[1]"), "p__s_5b1_5d");
  EXPECT_EQ(rc::spice_pin_node("n1"), "p__n1");
  EXPECT_EQ(rc::spice_pin_node("n1x"), "n1x");
  EXPECT_EQ(rc::spice_pin_node("in"), "p__in");
  EXPECT_EQ(rc::spice_pin_node("gnd"), "p__gnd");
  EXPECT_EQ(rc::spice_pin_node("0"), "p__0");
  EXPECT_EQ(rc::spice_pin_node("S1"), "p___531");
  EXPECT_EQ(rc::spice_pin_node("a__b"), "p__a_5f_5fb");
  EXPECT_EQ(rc::spice_pin_node("u1:A"), "p__u1_3a_41");
}

// s[1] and s_1_ once met in node s_1_, and a sink n1 met the internal node NET:1 in n1.
TEST(SpiceRc, NamesThatOnceMetGetNodesOfTheirOwn) {
  auto t = test::with_driver("t");
  t.nodes[0].name = "u0:Y";
  const int a = test::add(t, "t:1", 0, 10, 1);
  test::add(t, "s[1]", a, 10, 1, 0.5, true);
  test::add(t, "s_1_", a, 10, 1, 0.5, true);
  test::add(t, "n1", a, 10, 1, 0.5, true);
  test::add(t, "in", a, 10, 1, 0.5, true);
  const auto nodes = rc::spice_nodes(t);
  EXPECT_EQ(nodes, (std::vector<std::string>{"in", "n1", "p__s_5b1_5d", "s_1_", "p__n1", "p__in"}));
  const std::string sp = rc::write_spice(t, "test");
  EXPECT_NE(sp.find("* driver u0:Y is node in\n"), std::string::npos) << sp;
  EXPECT_NE(sp.find("* sink s[1] is node p__s_5b1_5d\n"), std::string::npos) << sp;
  EXPECT_EQ(sp.find("* sink s_1_ is"), std::string::npos) << sp;
}

TEST(SpiceRc, RefusesTwoNodesOnOneSpiceNode) {
  auto t = test::with_driver("t");
  const int a = test::add(t, "t:1", 0, 10, 1);
  test::add(t, "t/1", a, 10, 1);
  test::add(t, "s1", a, 10, 1, 0.5, true);
  t.file = "t.spef";
  t.line = 12;
  try {
    rc::spice_nodes(t);
    FAIL() << "two nodes shared SPICE node n1";
  } catch (const InputError& e) {
    EXPECT_EQ(e.file(), "t.spef");
    EXPECT_EQ(e.line(), 12);
    EXPECT_NE(std::string(e.what()).find("t:1 and t/1 would both be SPICE node n1"), std::string::npos) << e.what();
  }
}
