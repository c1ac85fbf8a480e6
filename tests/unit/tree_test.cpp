// Tests of the tree builder
#include <gtest/gtest.h>

#include "rc/tree.hpp"
#include "util/error.hpp"

using namespace tla;

TEST(Tree, BuildsFromTheDriverDown) {
  rc::TreeBuilder b("n", "f");
  b.sink("s1", 1.0, 3);
  b.resistor("x", "s1", 20, 5);  // named before the driver's resistor: order must still start at the driver
  b.resistor("in", "x", 10, 6);
  b.capacitor("x", 2.0, 7);
  b.driver("in", 2);
  const auto t = b.build();
  ASSERT_EQ(t.nodes.size(), 3u);
  EXPECT_EQ(t.nodes[0].name, "in");
  EXPECT_EQ(t.nodes[1].name, "x");
  EXPECT_EQ(t.nodes[2].parent, 1);
  EXPECT_DOUBLE_EQ(t.nodes[2].r_parent_ohm, 20);
  EXPECT_DOUBLE_EQ(t.c_total_ff(), 3.0);
  EXPECT_EQ(t.sinks(), std::vector<int>{2});
}

TEST(Tree, RefusesNoDriverNoSinkAndADriverSink) {
  rc::TreeBuilder a("n", "f");
  a.sink("s1", 1.0, 1);
  EXPECT_THROW(a.build(), InputError);
  rc::TreeBuilder b("n", "f");
  b.driver("in", 1);
  b.resistor("in", "x", 1, 2);
  EXPECT_THROW(b.build(), InputError);

  // A driver that is also a sink, refused at the driver's line whichever is named first
  for (bool sink_first : {false, true}) {
    rc::TreeBuilder c("n", "f");
    if (sink_first) c.sink("in", 0.5, 3);
    c.driver("in", 4);
    if (!sink_first) c.sink("in", 0.5, 3);
    c.sink("s1", 1.0, 5);
    c.resistor("in", "s1", 1, 6);
    try {
      c.build();
      ADD_FAILURE() << "a driver that is a sink was read";
    } catch (const InputError& e) {
      EXPECT_EQ(e.line(), 4);
      EXPECT_NE(std::string(e.what()).find("the driver is also a sink"), std::string::npos) << e.what();
    }
  }
}

// A node that nothing reaches is refused at its first line, the first node named among them.
TEST(Tree, RefusesAnIslandNamedFirst) {
  rc::TreeBuilder b("n", "f");
  b.sink("s0", 1.0, 1);
  b.driver("in", 2);
  b.sink("s1", 1.0, 3);
  b.resistor("in", "s1", 1, 4);
  try {
    b.build();
    ADD_FAILURE() << "a sink that no resistor reaches was read";
  } catch (const InputError& e) {
    EXPECT_EQ(e.line(), 1);
    EXPECT_NE(std::string(e.what()).find("sink s0 is not in the net"), std::string::npos) << e.what();
  }
}

TEST(Tree, RefusesAResistorToItself) {
  rc::TreeBuilder b("n", "f");
  EXPECT_THROW(b.resistor("x", "x", 1, 4), InputError);
}

TEST(Tree, RefusesParallelResistorsAsALoop) {
  rc::TreeBuilder b("n", "f");
  b.driver("in", 1);
  b.sink("s1", 1, 2);
  b.resistor("in", "s1", 1, 3);
  b.resistor("s1", "in", 2, 4);
  try {
    b.build();
    FAIL() << "a loop was read";
  } catch (const InputError& e) {
    EXPECT_EQ(e.line(), 4);
  }
}
