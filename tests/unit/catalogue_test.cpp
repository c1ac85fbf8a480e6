// The cell catalogue: the committed file read whole, its pins against the kit netlist's ports, and refused inputs.
#include <gtest/gtest.h>

#include <fstream>
#include <sstream>

#include "char/catalogue.hpp"
#include "char/kit.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

using namespace tla;

namespace {

std::string catalogue_path() { return test::source_dir() + "/cells/asap7_seq.json"; }

}  // namespace

TEST(Catalogue, ListsTheSixCells) {
  const auto cat = chr::read_catalogue(catalogue_path());
  std::vector<std::string> names;
  for (const auto& c : cat.cells) names.push_back(c.name);
  EXPECT_EQ(names, (std::vector<std::string>{"DFFHQNx2_ASAP7_75t_R", "DFFLQx4_ASAP7_75t_R", "DHLx2_ASAP7_75t_R",
                                             "DLLx1_ASAP7_75t_R", "ICGx3_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R"}));
  const auto& dff = cat.cell("DFFHQNx2_ASAP7_75t_R");
  EXPECT_EQ(dff.group, "ff");
  EXPECT_TRUE(dff.characterised);
  ASSERT_EQ(dff.arcs.size(), 1u);
  EXPECT_EQ(dff.arcs[0].timing_type, "rising_edge");
  EXPECT_EQ(dff.pin("QN").function, "IQN");
  EXPECT_EQ(cat.cell("DLLx1_ASAP7_75t_R").enable, "!CLK");
  EXPECT_EQ(cat.cell("ICGx3_ASAP7_75t_R").clock_gating_integrated_cell, "latch_posedge_precontrol");
}

// Every catalogue cell's ports equal the kit subckt's, in order, and its pins are those ports less the supplies.
TEST(Catalogue, PinsMatchTheKitNetlistPorts) {
  const auto cat = chr::read_catalogue(catalogue_path());
  const std::string netlist = chr::expand_env(cat.netlist, cat.path);
  const auto ports = chr::subckt_ports(read_text_file(netlist));
  for (const auto& cell : cat.cells) {
    SCOPED_TRACE(cell.name);
    ASSERT_TRUE(ports.count(cell.name));
    EXPECT_EQ(ports.at(cell.name), cell.ports);
    std::vector<std::string> signal;
    for (const auto& p : ports.at(cell.name))
      if (p != "VDD" && p != "VSS") signal.push_back(p);
    std::vector<std::string> pins;
    for (const auto& p : cell.pins) pins.push_back(p.name);
    std::sort(signal.begin(), signal.end());
    std::sort(pins.begin(), pins.end());
    EXPECT_EQ(pins, signal);
  }
}

TEST(Catalogue, RefusesMissingKeysAndUnknownPins) {
  const std::string dir = test::temp_dir("catalogue");
  const std::string good = read_text_file(catalogue_path());
  const auto write = [&](const std::string& text) { return test::write_temp(dir, "cat.json", text); };
  std::string no_group = good;
  no_group.replace(no_group.find("\"group\": \"ff\","), 14, "");
  EXPECT_THROW(chr::read_catalogue(write(no_group)), InputError);
  std::string unknown_pin = good;
  unknown_pin.replace(unknown_pin.find("\"pin\": \"QN\""), 11, "\"pin\": \"QX\"");
  EXPECT_THROW(chr::read_catalogue(write(unknown_pin)), InputError);
  EXPECT_THROW(chr::read_catalogue(write(good.substr(0, good.size() / 2))), InputError);
  EXPECT_THROW(chr::read_catalogue(dir + "/absent.json"), InputError);
  std::filesystem::remove_all(dir);
}

TEST(Catalogue, ExpandsOnlySetVariables) {
  setenv("TLA_TEST_ROOT", "/x", 1);
  EXPECT_EQ(chr::expand_env("$TLA_TEST_ROOT/a/${TLA_TEST_ROOT}", "t"), "/x/a//x");
  unsetenv("TLA_TEST_UNSET");
  EXPECT_THROW(chr::expand_env("$TLA_TEST_UNSET/a", "t"), InputError);
}
