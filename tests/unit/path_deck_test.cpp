// The design's wires and its ngspice deck: the committed SPEF is the generator's, the deck's nodes, sources and
// start state
#include <gtest/gtest.h>

#include <cstdlib>
#include <regex>

#include "audit/path_deck.hpp"
#include "rc/spef.hpp"
#include "spice/deck.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

using namespace tla;

namespace {

std::string cases(const std::string& name) { return test::source_dir() + "/tests/cases/" + name; }

std::string setrc() {
  const char* flow = std::getenv("FLOW_HOME");
  return std::string(flow && *flow ? flow : "/opt/orfs/flow") + "/platforms/asap7/setRC.tcl";
}

struct Design {
  chr::Catalogue catalogue = chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json");
  audit::Netlist netlist = audit::read_netlist(read_text_file(cases("paths/paths_block_mapped.v")), "paths_block_mapped.v");
  std::vector<rc::Tree> wires = rc::read_spef_file(cases("designs/paths_block.spef"));
  audit::Stimulus stimulus =
      audit::read_stimulus(cases("designs/paths_block.events.csv"), cases("designs/paths_block.state.csv"), 300);
};

audit::DeckSetup setup() {
  audit::DeckSetup s;
  s.models = "models.pm";
  for (const char* cell : {"DFFHQNx2_ASAP7_75t_R", "DFFLQx4_ASAP7_75t_R", "DHLx2_ASAP7_75t_R", "DLLx1_ASAP7_75t_R", "ICGx3_ASAP7_75t_R",
                           "SDFHx1_ASAP7_75t_R"})
    s.cell_netlists[cell] = std::string(cell) + ".sp";
  s.thresholds.vdd = 0.7;
  s.thresholds.temp = 25;
  s.slew_ps = 10;
  s.tmax_ps = 0.5;
  return s;
}

audit::PathDeck deck_of(const Design& d) {
  return audit::path_deck(spice::read_template(test::source_dir() + "/decks/path.sp"), d.netlist, d.catalogue, d.wires, d.stimulus, setup());
}

}  // namespace

TEST(PathDeck, CommittedWiresAreTheGenerators) {
  const Design d;
  const auto trees = audit::design_wires(d.netlist, d.catalogue, 1, rc::read_layer_rc(setrc()));
  EXPECT_EQ(read_text_file(cases("designs/paths_block.spef")), rc::write_spef(trees, "paths_block", "tla paths wires --seed 1"));
  ASSERT_EQ(trees.size(), 11u);
  EXPECT_EQ(trees[0].nodes[0].name, "_6_:QN");
}

TEST(PathDeck, StartLevelsFollowTheState) {
  const Design d;
  const auto levels = audit::start_levels(d.netlist, d.catalogue, d.stimulus);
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
  // The clock's twelve edges, each a 12.5 ps ramp at 10 ps of 10-90% slew
  const std::string clock = t.substr(t.find("Vclk_ff w2_0 0 PWL("));
  EXPECT_NE(clock.find("2500p 0 2512.5p 0.7 3000p 0.7 3012.5p 0"), std::string::npos);
  EXPECT_NE(t.find("Vena w5_0 0 PWL(0 0 2250p 0 2262.5p 0.7 5250p 0.7 5262.5p 0)"), std::string::npos);
  // The toggle flip-flop starts with IQ 0 and its D (its own QN) high: master and slave as the catalogue says
  EXPECT_NE(t.find("v(x_6_.N_M6_g)=0 v(x_6_.N_M5_g)=0.7 v(x_6_.N_M11_g)=0 v(x_6_.N_M9_g)=0.7"), std::string::npos);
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
}
