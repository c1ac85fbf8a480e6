// SPEF reader faults on committed cases
#include <gtest/gtest.h>

#include <set>

#include "rc/spef.hpp"
#include "rc/spice_rc.hpp"
#include "test_util.hpp"
#include "util/error.hpp"

using namespace tla;

namespace {

std::string spef_case(const std::string& name) { return test::source_dir() + "/tests/cases/spef/" + name; }

// The refusal of a committed case; fails the test if the case was read.
InputError refusal(const std::string& name) {
  try {
    rc::read_spef_file(spef_case(name));
  } catch (const InputError& e) {
    return e;
  }
  ADD_FAILURE() << name << " was read";
  return InputError(name, -1, "read");
}

bool says(const InputError& e, const std::string& text) { return std::string(e.what()).find(text) != std::string::npos; }

}  // namespace

TEST(SpefCases, ReadsNameMapIndicesInPorts) {
  const auto trees = rc::read_spef_file(spef_case("sta/name_map_ports.spef"));
  ASSERT_EQ(trees.size(), 1u);
  const auto& t = trees[0];
  EXPECT_EQ(t.name, "name_map_ports");
  EXPECT_EQ(t.nodes[0].name, "in");
  const auto index = t.index();
  ASSERT_TRUE(index.count("s2"));
  EXPECT_DOUBLE_EQ(t.nodes[index.at("s2")].c_pin_ff, 1.2);
  EXPECT_DOUBLE_EQ(t.nodes[index.at("s2")].r_parent_ohm, 450);
  EXPECT_DOUBLE_EQ(t.c_wire_total_ff(), 6.5);
}

TEST(SpefCases, ReadsConnEntriesWithADrivingCell) {
  const auto t = rc::read_spef_file(spef_case("conn_d.spef"))[0];
  const auto index = t.index();
  EXPECT_EQ(t.nodes[0].name, "in");
  // *D before *L and *L before *D and *C: the load is read either way.
  EXPECT_DOUBLE_EQ(t.nodes[index.at("u1:A")].c_pin_ff, 0.5);
  EXPECT_DOUBLE_EQ(t.nodes[index.at("u2:A")].c_pin_ff, 0.7);
  EXPECT_EQ(t.sinks().size(), 2u);
}

TEST(SpefCases, RefusesAStrayLineInConnAtItsLine) {
  const auto e = refusal("conn_stray.spef");
  EXPECT_EQ(e.line(), 25);
  EXPECT_TRUE(says(e, "*CONN")) << e.what();
}

TEST(SpefCases, RefusesANodeWithOnlyACapLineAtThatLine) {
  const auto e = refusal("cap_only_node.spef");
  EXPECT_EQ(e.line(), 26);
  EXPECT_TRUE(says(e, "island: cap_only_node:2")) << e.what();
}

TEST(SpefCases, RefusesAnEmptyNetAtItsLine) {
  const auto e = refusal("empty_net.spef");
  EXPECT_EQ(e.line(), 30);
  EXPECT_TRUE(says(e, "net empty_net: no driver")) << e.what();
}

TEST(SpefCases, RefusesALoopAtTheResistorThatClosedIt) {
  // Breadth first from the driver the loop is met at line 29, a good resistor; line 31 closed it.
  const auto e = refusal("loop_closed.spef");
  EXPECT_EQ(e.line(), 31);
  EXPECT_TRUE(says(e, "loop, closed by the resistor between in and loop_closed:2")) << e.what();
}

TEST(SpefCases, RefusesANetInTwoFilesNamingBoth) {
  try {
    rc::read_spef_folder(spef_case("twice"));
    FAIL() << "a net in two files was read";
  } catch (const InputError& e) {
    EXPECT_EQ(e.file(), spef_case("twice/net_a_again.spef"));
    EXPECT_EQ(e.line(), 20);
    EXPECT_TRUE(says(e, "net net_a is also in " + spef_case("twice/net_a.spef") + " (line 20)")) << e.what();
  }
}

// The proof's cases: a bus sink, a sink named like an internal node and an instance driver.
TEST(SpefCases, EveryProofCaseGetsOneSpiceNodeANode) {
  int cases = 0;
  for (const auto& t : rc::read_spef_folder(spef_case("proof"))) {
    ++cases;
    const auto nodes = rc::spice_nodes(t);
    EXPECT_EQ(std::set<std::string>(nodes.begin(), nodes.end()).size(), t.nodes.size()) << t.name;
    EXPECT_EQ(nodes[0], "in") << t.name;
    // The proof asks ngspice for a sink by spice_pin_node of its SPEF name: the node NAME.sp holds.
    const std::string sp = rc::write_spice(t, "test");
    for (int s : t.sinks()) {
      EXPECT_EQ(nodes[s], rc::spice_pin_node(t.nodes[s].name)) << t.name;
      EXPECT_NE(sp.find("Cl_" + nodes[s] + " " + nodes[s] + " 0 "), std::string::npos) << t.name;
    }
  }
  EXPECT_EQ(cases, 3);
}

TEST(SpefCases, BusSinkAndSinkN1) {
  const auto trees = rc::read_spef_folder(spef_case("proof"));
  for (const auto& t : trees) {
    const auto index = t.index();
    const auto nodes = rc::spice_nodes(t);
    if (t.name == "bus_sink") {
      EXPECT_EQ(nodes[index.at("s[1]")], "p__s_5b1_5d");
    } else if (t.name == "pin_n1") {
      EXPECT_EQ(nodes[index.at("n1")], "p__n1");
      EXPECT_EQ(nodes[index.at("pin_n1:1")], "n1");
    } else if (t.name == "inst_driver") {
      EXPECT_EQ(t.nodes[0].name, "u0:Y");
    }
  }
}
