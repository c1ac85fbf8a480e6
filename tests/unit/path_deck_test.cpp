// Tests of the design's deck
#include <gtest/gtest.h>

#include <cstdlib>
#include <functional>
#include <regex>

#include "paths/path_deck.hpp"
#include "rc/spef.hpp"
#include "spice/deck.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

using namespace tla;

namespace {

std::string setrc() {
  const char* flow = std::getenv("FLOW_HOME");
  return std::string(flow && *flow ? flow : "/opt/orfs/flow") + "/platforms/asap7/setRC.tcl";
}

struct Design {
  chr::Catalogue catalogue = chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json");
  paths::Netlist netlist = paths::read_netlist(read_text_file(test::cases("paths/paths_block_mapped.v")), "paths_block_mapped.v");
  std::vector<rc::Tree> wires = rc::read_spef_file(test::cases("designs/paths_block.spef"));
  paths::Stimulus stimulus =
      paths::read_stimulus(test::cases("designs/paths_block.events.csv"), test::cases("designs/paths_block.state.csv"), 300);
  std::vector<paths::Drive> drives = paths::read_drives(test::cases("designs/paths_block.drive.csv"));
};

paths::DeckSetup setup(const Design& d) {
  paths::DeckSetup s;
  s.models = "models.pm";
  for (const char* cell : {"DFFHQNx2_ASAP7_75t_R", "DFFLQx4_ASAP7_75t_R", "DHLx2_ASAP7_75t_R", "DLLx1_ASAP7_75t_R", "ICGx3_ASAP7_75t_R",
                           "SDFHx1_ASAP7_75t_R"})
    s.cell_netlists[cell] = std::string(cell) + ".sp";
  s.thresholds.vdd = 0.7;
  s.thresholds.temp = 25;
  s.slew_ps = 10;
  s.tmax_ps = 0.5;
  s.drives = d.drives;
  return s;
}

paths::PathDeck deck_of(const Design& d) {
  return paths::path_deck(spice::read_template(test::source_dir() + "/decks/path.sp"), d.netlist, d.catalogue, d.wires, d.stimulus, setup(d));
}

}  // namespace

TEST(PathDeck, CommittedWiresAreTheGenerators) {
  const Design d;
  const auto trees = paths::design_wires(d.netlist, d.catalogue, 1, rc::read_layer_rc(setrc()));
  EXPECT_EQ(read_text_file(test::cases("designs/paths_block.spef")), rc::write_spef(trees, "paths_block", "tla paths wires --seed 1"));
  ASSERT_EQ(trees.size(), 11u);
  EXPECT_EQ(trees[0].nodes[0].name, "_6_:QN");
}

TEST(PathDeck, StartLevelsFollowTheState) {
  const Design d;
  const auto levels = paths::start_levels(d.netlist, d.catalogue, d.stimulus);
  EXPECT_TRUE(levels.at("_0_"));     // the toggle flip-flop's QN, IQ 0
  EXPECT_FALSE(levels.at("_1_"));    // the gated clock: CLK low
  EXPECT_TRUE(levels.at("q_neg"));   // the negative-edge flip-flop holds 1
  EXPECT_TRUE(levels.at("q_pair"));
  EXPECT_FALSE(levels.at("hold"));
  EXPECT_FALSE(levels.at("q_latch"));
  EXPECT_TRUE(levels.at("q_scan"));
}

TEST(PathDeck, DeckOfTheDesign) {
  const Design d;
  const auto deck = deck_of(d);
  EXPECT_EQ(deck.node.at("clk_ff"), "w2_0");
  EXPECT_EQ(deck.node.at("_6_:D"), "w0_3");
  EXPECT_EQ(deck.node.size(), 11u + 18u);  // each net's driver and its loads
  EXPECT_DOUBLE_EQ(deck.tstop_ps, 6300.37);
  EXPECT_EQ(deck.outputs.size(), 7u);
  const std::string& t = deck.text;
  EXPECT_NE(t.find("X_2_ 0 vdd w5_2 0 w2_5 w1_0 ICGx3_ASAP7_75t_R\n"), std::string::npos);
  EXPECT_NE(t.find("Xscan 0 vdd w2_4 0 w7_5 0 w10_0 SDFHx1_ASAP7_75t_R\n"), std::string::npos);
  // Each input port is its driving cell's output, and the ramp drives the cell's input: an ICGx3 enabled for
  // the clock ports, a transparent DHLx2 for the data ports
  EXPECT_EQ(deck.source.at("clk_ff"), "source_clk_ff");
  EXPECT_EQ(deck.source.size(), 4u);
  EXPECT_NE(t.find("Xdrive_clk_ff 0 vdd vdd 0 source_clk_ff w2_0 ICGx3_ASAP7_75t_R\n"), std::string::npos);
  EXPECT_NE(t.find("Xdrive_ena 0 vdd vdd source_ena w5_0 DHLx2_ASAP7_75t_R\n"), std::string::npos);
  EXPECT_NE(t.find("v(source_clk_ff)"), std::string::npos);
  // The clock's twelve edges, each a 12.5 ps ramp at 10 ps of 10-90% slew
  const std::string clock = t.substr(t.find("Vclk_ff source_clk_ff 0 PWL("));
  EXPECT_NE(clock.find("2500p 0 2512.5p 0.7 3000p 0.7 3012.5p 0"), std::string::npos);
  EXPECT_NE(t.find("Vena source_ena 0 PWL(0 0 2250p 0 2262.5p 0.7 5250p 0.7 5262.5p 0)"), std::string::npos);
  // The toggle flip-flop starts with IQ 0 and its D (its own QN) high: master and slave as the catalogue says
  EXPECT_NE(t.find("v(x_6_.N_M6_g)=0 v(x_6_.N_M5_g)=0.7 v(x_6_.N_M11_g)=0 v(x_6_.N_M9_g)=0.7"), std::string::npos);
  // The enabled clock gates hold IQ 1, the transparent latches their port's level (0)
  EXPECT_NE(t.find("v(xdrive_clk_ff.N_M8_g)=0.7 v(xdrive_clk_ff.N_M5_g)=0"), std::string::npos);
  EXPECT_NE(t.find("v(xdrive_d.N_M6_g)=0.7 v(xdrive_d.N_M5_g)=0"), std::string::npos);
  EXPECT_EQ(std::count(t.begin(), t.end(), '\n') > 100, true);
  EXPECT_NE(t.find("tran 1p 6300.37p 0 0.5p uic"), std::string::npos);
}

TEST(PathDeck, RefusesWiresAndStatesThatDoNotFit) {
  const auto refused = [](const Design& d) {
    try {
      deck_of(d);
    } catch (const InputError&) {
      return true;
    }
    return false;
  };
  Design d;
  EXPECT_FALSE(refused(d));
  d.wires.pop_back();  // a net without its tree
  EXPECT_TRUE(refused(d));
  d = Design();
  d.wires[0].nodes[0].name = "_5_:Q";  // a tree driven from another pin
  EXPECT_TRUE(refused(d));
  d = Design();
  d.stimulus.state.erase("scan");
  EXPECT_TRUE(refused(d));
  d = Design();
  d.stimulus.port_level.erase("d");
  EXPECT_TRUE(refused(d));
  d = Design();
  d.drives.pop_back();  // the port d left on a bare ramp
  EXPECT_TRUE(refused(d));
}

TEST(PathDeck, RefusesDrivesThatDoNotFit) {
  const Design design;
  const auto refused = [&](const std::function<void(std::vector<paths::Drive>&)>& change) {
    auto drives = design.drives;
    change(drives);
    try {
      paths::check_drives(drives, design.netlist, design.catalogue);
    } catch (const InputError&) {
      return true;
    }
    return false;
  };
  EXPECT_FALSE(refused([](std::vector<paths::Drive>&) {}));
  EXPECT_TRUE(refused([](std::vector<paths::Drive>& d) { d.pop_back(); }));                           // d undriven
  EXPECT_TRUE(refused([](std::vector<paths::Drive>& d) { d.push_back(d.back()); }));                  // d twice
  EXPECT_TRUE(refused([](std::vector<paths::Drive>& d) { d[3].port = "q_scan"; }));                   // an output port
  EXPECT_TRUE(refused([](std::vector<paths::Drive>& d) { d[3].cell = "INVx1_ASAP7_75t_R"; }));        // no such cell
  EXPECT_TRUE(refused([](std::vector<paths::Drive>& d) { d[0].ties["ENA"] = false; }));               // disabled: no side state
  EXPECT_TRUE(refused([](std::vector<paths::Drive>& d) { d[0].ties.erase("SE"); }));                  // SE left open
  EXPECT_TRUE(refused([](std::vector<paths::Drive>& d) { d[3].ties["CLK"] = false; }));               // closed latch
  EXPECT_TRUE(refused([](std::vector<paths::Drive>& d) { d[3].from_pin = "CLK"; d[3].ties = {{"D", true}}; }));  // CLK to Q is no combinational arc
  EXPECT_TRUE(refused([](std::vector<paths::Drive>& d) { d[3].to_pin = "D"; }));                      // D is no output

  // A catalogue whose side state disables the clock gate: the ties match it, but GCLK does not follow CLK
  auto catalogue = design.catalogue;
  for (auto& cell : catalogue.cells)
    if (cell.name == "ICGx3_ASAP7_75t_R") cell.arcs.at(0).side_states.at(0).pins["ENA"] = "0";
  auto drives = design.drives;
  ASSERT_EQ(drives[0].cell, "ICGx3_ASAP7_75t_R");
  drives[0].ties["ENA"] = false;
  try {
    paths::check_drives(drives, design.netlist, catalogue);
    ADD_FAILURE() << "a clock gate held disabled was taken as a drive";
  } catch (const InputError& e) {
    EXPECT_NE(std::string(e.what()).find("GCLK does not follow CLK with these ties"), std::string::npos) << e.what();
  }
}
