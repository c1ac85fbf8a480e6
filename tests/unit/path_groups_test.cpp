// Tests of the path groups
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <regex>
#include <set>

#include "char/catalogue.hpp"
#include "char/kit.hpp"
#include "liberty/reader.hpp"
#include "paths/groups.hpp"
#include "paths/netlist.hpp"
#include "paths/path_deck.hpp"
#include "paths/paths.hpp"
#include "paths/tools.hpp"
#include "rc/spef.hpp"
#include "scratch_dir.hpp"
#include "spice/deck.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

using namespace tla;
namespace fs = std::filesystem;

namespace {

const std::vector<std::string> kGroups = {"DFFHQNx2", "DFFLQx4", "SDFHx1", "DHLx2", "DLLx1", "ICGx3"};

std::string design(const std::string& file) { return test::cases("designs/paths_groups/" + file); }

std::string setrc() {
  const char* flow = std::getenv("FLOW_HOME");
  return std::string(flow && *flow ? flow : "/opt/orfs/flow") + "/platforms/asap7/setRC.tcl";
}

// The netlist that tla paths groups mapped for the group at R/tt
paths::Netlist mapped(const std::string& group) {
  const std::string file = test::cases("paths/groups/" + group + "_mapped.v");
  return paths::read_netlist(read_text_file(file), file);
}

std::set<std::string> inputs_of(const paths::Netlist& netlist) {
  std::set<std::string> out;
  for (const auto& p : netlist.ports)
    if (p.input) out.insert(p.name);
  return out;
}

// OpenSTA's listing of the group at R/tt and 10 ps
std::vector<paths::StaPath> listed(const std::string& group) {
  const std::string file = test::cases("paths/groups/" + group + "_paths_s10.log");
  return paths::read_sta_paths(read_text_file(file), file, inputs_of(mapped(group)));
}

std::vector<paths::ArcEdge> library(const std::string& group) {
  return paths::library_arcs(liberty::read_library_file(test::source_dir() + "/liberty/tt/" + group + "_ASAP7_75t_R.lib"));
}

long refused_at(const std::string& text, const std::set<std::string>& unwired) {
  try {
    paths::read_sta_paths(text, "paths.log", unwired);
  } catch (const InputError& e) {
    return e.line();
  }
  return -1;
}

// A libs folder holding the tt libraries of the groups named
std::string libs_with(const std::string& root, const std::vector<std::string>& groups) {
  fs::create_directories(root + "/tt");
  for (const auto& g : groups)
    fs::copy_file(test::source_dir() + "/liberty/tt/" + g + "_ASAP7_75t_R.lib", root + "/tt/" + g + "_ASAP7_75t_R.lib");
  return root;
}

}  // namespace

TEST(PathGroups, EachSetNamesTheGroupsCellsFromTheKitTable) {
  EXPECT_EQ(paths::cell_base("DLLx1_ASAP7_75t_L", chr::kit_set("L", "tt").suffix), "DLLx1");
  EXPECT_EQ(paths::cell_base("DLLx1_ASAP7_75t_SL", chr::kit_set("SL", "ff").suffix), "DLLx1");
  EXPECT_THROW(paths::cell_base("DLLx1_ASAP7_75t_SL", chr::kit_set("L", "tt").suffix), InputError);
  EXPECT_THROW(paths::cell_base("DLLx1_ASAP7_75t_R", chr::kit_set("L", "tt").suffix), InputError);
  EXPECT_THROW(paths::cell_base("_ASAP7_75t_R", chr::kit_set("R", "tt").suffix), InputError);
  EXPECT_THROW(chr::kit_set("nokit", "tt"), InputError);

  // Plan the L set, whose libraries are copies named for it
  test::ScratchDir dir("groups-flavour");
  const auto groups = paths::read_groups(design("groups.csv"));
  const auto low = chr::kit_set("L", "tt");
  const auto cat = chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json", "L");
  fs::create_directories(dir.path + "/libs/tt");
  for (const auto& g : kGroups)
    fs::copy_file(test::source_dir() + "/liberty/tt/" + g + "_ASAP7_75t_R.lib", dir.path + "/libs/tt/" + g + "_ASAP7_75t_L.lib");
  const auto plan = paths::plan_groups(groups, cat, design(""), dir.path + "/libs", low, {});
  ASSERT_EQ(plan.gated.size(), 6u);
  for (size_t i = 0; i < 6; ++i) {
    EXPECT_EQ(plan.gated[i].cell, kGroups[i] + "_ASAP7_75t_L");
    EXPECT_EQ(plan.gated[i].library, dir.path + "/libs/tt/" + kGroups[i] + "_ASAP7_75t_L.lib");
  }
  EXPECT_TRUE(plan.left_out.empty());

  // The command reads the catalogue for the flavour and prints the same plan
  const auto r = test::run_tla(dir.path, "paths groups --plan --flavour L --catalogue " + test::source_dir() + "/cells/asap7_seq.json --design " +
                                             design("") + " --libs " + dir.path + "/libs --pending " + test::source_dir() + "/signoff/pending");
  EXPECT_EQ(r.exit_code, 0) << r.output;
  EXPECT_TRUE(test::has(r.output, "paths_groups L/tt: group DLLx1 gated on " + dir.path + "/libs/tt/DLLx1_ASAP7_75t_L.lib\n")) << r.output;

  // The R libraries alone leave every L group without a library
  const std::string r_libs = libs_with(dir.path + "/r_libs", kGroups);
  try {
    paths::plan_groups(groups, cat, design(""), r_libs, low, {});
    ADD_FAILURE() << "the L set passed on R libraries";
  } catch (const InputError& e) {
    EXPECT_TRUE(test::has(e.what(), "tla:paths:DFFHQNx2_ASAP7_75t_L/tt")) << e.what();
  }

  // The R catalogue is refused at the L set
  EXPECT_THROW(paths::plan_groups(groups, test::catalogue(), design(""), dir.path + "/libs", low, {}), InputError);
}

TEST(PathGroups, ReadsTheGroupsAndRefusesAGarbledTable) {
  const auto groups = paths::read_groups(design("groups.csv"));
  ASSERT_EQ(groups.size(), 6u);
  for (size_t i = 0; i < groups.size(); ++i) {
    EXPECT_EQ(groups[i].name, kGroups[i]);
    EXPECT_EQ(groups[i].top, "paths_" + kGroups[i]);
    EXPECT_EQ(groups[i].seed, i + 1);
  }

  // Each garbled table is refused at its line
  test::ScratchDir dir("groups");
  const auto refused = [&](const std::string& text) {
    try {
      paths::read_groups(test::write_temp(dir.path, "groups.csv", text));
    } catch (const InputError& e) {
      return e.line();
    }
    return -1L;
  };
  EXPECT_EQ(refused("group,top,seed\nDLLx1,paths_DLLx1,1\nDLLx1,paths_DLLx1,2\n"), 3);
  EXPECT_EQ(refused("group,top,seed\nDLLx1,paths_DLLx1,0\n"), 2);
  EXPECT_EQ(refused("group,top,seed\nDLLx1,paths_DLLx1,1.5\n"), 2);
  EXPECT_EQ(refused("group,top,seed\nDLL x1,paths_DLLx1,1\n"), 2);
  EXPECT_NE(refused("group,top\nDLLx1,paths_DLLx1\n"), -1);
  EXPECT_NE(refused("group,top,seed\n"), -1);
  EXPECT_EQ(refused("group,top,seed\nDLLx1,paths_DLLx1,1\n"), -1);
}

TEST(PathGroups, EveryArcAndEdgeOfTheSixLibrariesLiesOnAListedPath) {
  const auto cat = test::catalogue();
  std::vector<paths::ArcEdge> arcs;
  std::set<paths::ArcEdge> crossed;
  for (const auto& g : kGroups) {
    const auto a = library(g);
    arcs.insert(arcs.end(), a.begin(), a.end());
    const auto c = paths::path_arcs(listed(g), mapped(g), cat);
    crossed.insert(c.begin(), c.end());
  }
  EXPECT_EQ(arcs.size(), 16u);
  EXPECT_TRUE(paths::uncovered(arcs, crossed).empty());
  EXPECT_TRUE(crossed.count({"DLLx1_ASAP7_75t_R", "D", "Q", true}));
  EXPECT_TRUE(crossed.count({"ICGx3_ASAP7_75t_R", "CLK", "GCLK", false}));
}

TEST(PathGroups, CoverageFailsWithOneArcOffEveryPath) {
  const auto cat = test::catalogue();
  const auto arcs = library("DLLx1");
  ASSERT_EQ(arcs.size(), 4u);

  // Drop the paths through the open latch's rising D to Q, then its falling one
  for (const bool rise : {true, false}) {
    const std::string through = rise ? "open/D^ open/Q^" : "open/Dv open/Qv";
    std::vector<paths::StaPath> kept;
    for (const auto& p : listed("DLLx1"))
      if (p.signature().find(through) == std::string::npos) kept.push_back(p);
    EXPECT_EQ(kept.size(), 9u);
    const auto missing = paths::uncovered(arcs, paths::path_arcs(kept, mapped("DLLx1"), cat));
    ASSERT_EQ(missing.size(), 1u) << through;
    EXPECT_EQ(missing[0].name(), std::string("DLLx1_ASAP7_75t_R D->Q ") + (rise ? "rise" : "fall"));
  }

  // A library arc that no group crosses fails too
  EXPECT_EQ(paths::uncovered(library("DHLx2"), paths::path_arcs(listed("DLLx1"), mapped("DLLx1"), cat)).size(), 4u);

  // A path from an output to an input of one instance is refused
  auto backwards = listed("DLLx1");
  for (auto& p : backwards) std::reverse(p.pins.begin(), p.pins.end());
  EXPECT_THROW(paths::path_arcs(backwards, mapped("DLLx1"), cat), InputError);
}

TEST(PathGroups, AGroupWhoseCellIsAbsentIsListedAndLeavesTheOthersGated) {
  test::ScratchDir dir("groups-absent");
  const auto cat = test::catalogue();
  const auto groups = paths::read_groups(design("groups.csv"));
  const std::string libs = libs_with(dir.path + "/libs", {"DFFHQNx2", "DFFLQx4", "SDFHx1", "DHLx2", "DLLx1"});
  const std::string pending =
      test::write_temp(dir.path, "pending", "# left out\ntla:paths:ICGx3_ASAP7_75t_R/tt   ICGx3 left out at R/tt by its library's rows\n");

  // The clock gate's group is left out with its four paths, and the other five are gated
  const auto tt = chr::kit_set("R", "tt");
  const auto plan = paths::plan_groups(groups, cat, design(""), libs, tt, paths::read_pending_keys(pending));
  ASSERT_EQ(plan.gated.size(), 5u);
  for (size_t i = 0; i < 5; ++i) EXPECT_EQ(plan.gated[i].group.name, kGroups[i]);
  EXPECT_EQ(plan.libraries.size(), 5u);
  ASSERT_EQ(plan.left_out.size(), 1u);
  EXPECT_EQ(plan.left_out[0].cell, "ICGx3_ASAP7_75t_R");
  EXPECT_EQ(plan.left_out[0].key, "tla:paths:ICGx3_ASAP7_75t_R/tt");
  const std::set<std::string> paths(plan.left_out[0].paths.begin(), plan.left_out[0].paths.end());
  EXPECT_EQ(paths, (std::set<std::string>{"clk^ gate/CLK^ gate/GCLK^ gclk^", "clkv gate/CLKv gate/GCLKv gclkv", "ena^ gate/ENA^",
                                          "enav gate/ENAv"}));

  // Without the pending row the absent library is refused, and with every library nothing is left out
  try {
    paths::plan_groups(groups, cat, design(""), libs, tt, {});
    ADD_FAILURE() << "an absent library without its row passed";
  } catch (const InputError& e) {
    EXPECT_TRUE(test::has(e.what(), "tla:paths:ICGx3_ASAP7_75t_R/tt")) << e.what();
  }
  EXPECT_EQ(paths::plan_groups(groups, cat, design(""), test::source_dir() + "/liberty", tt, {}).gated.size(), 6u);

  // The command prints the same plan
  const std::string args = "paths groups --plan --catalogue " + test::source_dir() + "/cells/asap7_seq.json --design " + design("") +
                           " --libs " + libs + " --pending " + pending;
  auto r = test::run_tla(dir.path, args);
  EXPECT_EQ(r.exit_code, 0);
  EXPECT_TRUE(test::has(r.output, "paths_groups R/tt: group DLLx1 gated on")) << r.output;
  EXPECT_TRUE(test::has(r.output, "paths_groups R/tt: group ICGx3 left out, ICGx3_ASAP7_75t_R has no library")) << r.output;
  EXPECT_TRUE(test::has(r.output, "  clk^ gate/CLK^ gate/GCLK^ gclk^\n")) << r.output;
  r = test::run_tla(dir.path, args + " --flavour nokit");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_TRUE(test::has(r.output, "the kit has no flavour nokit")) << r.output;
}

TEST(PathGroups, TheUnannotatedDriversMustBeExactlyTheUnwiredPorts) {
  const std::string log = read_text_file(test::cases("paths/groups/DHLx2_paths_s10.log"));
  const std::set<std::string> ports = {"clk", "d", "en_open"};
  EXPECT_EQ(paths::read_sta_paths(log, "paths.log", ports).size(), 10u);
  EXPECT_EQ(refused_at(log, {}), 8);
  EXPECT_EQ(refused_at(log, {"clk"}), 9);
  EXPECT_EQ(refused_at(log, {"clk", "d"}), 10);
  EXPECT_EQ(refused_at(log, {"clk", "d", "en_open", "q1"}), 12);
  EXPECT_EQ(refused_at(test::replaced(log, " d\n", "d e\n"), ports), 9);
  EXPECT_EQ(refused_at(test::replaced(log, "Found 0 partially", "Found 1 partially"), ports), 11);
}

TEST(PathGroups, CommittedWiresAreTheGenerators) {
  const auto cat = test::catalogue();
  const auto groups = paths::read_groups(design("groups.csv"));
  for (const auto& g : groups) {
    const auto netlist = mapped(g.name);
    const std::string program = "tla paths groups --write-wires (group " + g.name + ", seed " + std::to_string(g.seed) + ")";
    EXPECT_EQ(read_text_file(design(g.name + ".spef")), paths::wires_text(netlist, cat, g.seed, setrc(), true, program)) << g.name;

    // No input port's net has a tree
    for (const auto& t : rc::read_spef_file(design(g.name + ".spef"))) EXPECT_FALSE(netlist.port(t.nodes[0].name) && netlist.port(t.nodes[0].name)->input);
  }
}

TEST(PathGroups, DeckRampsEachPortOnItsOwnNodeFromAnOperatingPoint) {
  const auto cat = test::catalogue();
  const auto netlist = mapped("DHLx2");
  const auto wires = rc::read_spef_file(design("DHLx2.spef"));
  const auto stimulus = paths::read_stimulus(design("DHLx2.events.csv"), design("DHLx2.state.csv"), 300);
  paths::DeckSetup s;
  s.models = "models.pm";
  s.cell_netlists["DHLx2_ASAP7_75t_R"] = "DHLx2_ASAP7_75t_R.sp";
  s.thresholds.vdd = 0.7;
  s.thresholds.temp = 25;
  s.slew_ps = 10;
  s.tmax_ps = 0.5;
  s.ideal_inputs = true;
  s.operating_point = true;
  const std::string deck_template = spice::read_template(test::source_dir() + "/decks/path.sp");
  const auto deck = paths::path_deck(deck_template, netlist, cat, wires, stimulus, s);

  // The port, its loads and its ramp share one node
  EXPECT_EQ(deck.node.at("clk"), "in_clk");
  EXPECT_EQ(deck.node.at("_0_:CLK"), "in_clk");
  EXPECT_EQ(deck.node.at("_0_:D"), "in_d");
  EXPECT_EQ(deck.source.at("clk"), "in_clk");
  EXPECT_NE(deck.node.at("_0_:Q"), deck.node.at("open:D"));
  EXPECT_TRUE(test::has(deck.text, "\nVclk in_clk 0 PWL(0 0 500p 0 ")) << deck.text;
  EXPECT_TRUE(test::has(deck.text, "\nX_0_ 0 vdd in_clk in_d w0_0 DHLx2_ASAP7_75t_R\n")) << deck.text;
  EXPECT_FALSE(test::has(deck.text, "drive_"));

  // The open latch's enable sits on its port's node, held high with no event
  EXPECT_EQ(deck.node.at("open:CLK"), "in_en_open");
  EXPECT_TRUE(test::has(deck.text, "\nVen_open in_en_open 0 0.7\n")) << deck.text;
  EXPECT_TRUE(test::has(deck.text, "\nXopen 0 vdd in_en_open w0_2 w1_0 DHLx2_ASAP7_75t_R\n")) << deck.text;

  // No uic, so the .ic nodes hold through the operating point
  EXPECT_TRUE(test::has(deck.text, "\ntran 1p 1800.37p 0 0.5p\n")) << deck.text;
  EXPECT_TRUE(test::has(deck.text, ".ic v(x_0_.N_M6_g)=0.7 v(x_0_.N_M5_g)=0")) << deck.text;
  s.operating_point = false;
  EXPECT_TRUE(test::has(paths::path_deck(deck_template, netlist, cat, wires, stimulus, s).text, "\ntran 1p 1800.37p 0 0.5p uic\n"));
  s.operating_point = true;

  // A tree on a port's net and a driving cell are refused
  const auto wired = paths::design_wires(netlist, cat, 4, rc::read_layer_rc(setrc()));
  EXPECT_EQ(wired.size(), 5u);
  EXPECT_THROW(paths::path_deck(deck_template, netlist, cat, wired, stimulus, s), InputError);
  s.drives = paths::read_drives(test::cases("designs/paths_block.drive.csv"));
  EXPECT_THROW(paths::path_deck(deck_template, netlist, cat, wires, stimulus, s), InputError);
}

TEST(PathGroups, APinOnThePortsNodeIsNotCompared) {
  // d drives u1/D with no wire, and u1/Q crosses 0.35 V 20 ps after d's ramp
  paths::StaPath p;
  p.startpoint = "d";
  p.endpoint = "q";
  p.pins = {{"d", true, 0}, {"u1/D", true, 0}, {"u1/Q", true, 21}};
  paths::Pairing pairing;
  pairing.file = "pairing.csv";
  pairing.event_of[p.signature()] = {"d_rise", 2};
  paths::Stimulus stimulus;
  stimulus.port_level["d"] = false;
  stimulus.events.push_back({"d_rise", 100, true, {"d"}, 2});
  stimulus.end_ps = 400;
  paths::Waves waves;
  waves.time_ps = {0, 100, 110, 120, 130, 400};
  waves.volts["in_d"] = {0, 0, 0.7, 0.7, 0.7, 0.7};
  waves.volts["w0_0"] = {0, 0, 0, 0, 0.7, 0.7};
  const std::map<std::string, std::string> node = {{"d", "in_d"}, {"u1:D", "in_d"}, {"u1:Q", "w0_0"}};
  const std::map<std::string, std::string> source = {{"d", "in_d"}};
  const paths::EdgeLevels half = {0.35, 0.35, 0.35, 0.35};

  // Only u1/Q is compared: 125 less 105 ps
  auto c = paths::compare_paths({p}, pairing, stimulus, waves, node, source, {"u1:Q"}, half);
  ASSERT_EQ(c.arrivals.size(), 1u);
  EXPECT_EQ(c.arrivals[0].pin, "u1/Q");
  EXPECT_NEAR(c.arrivals[0].spice_ps, 20, 1e-9);
  EXPECT_NEAR(c.arrivals[0].error_pct, 5, 1e-9);
  EXPECT_EQ(c.paths, 1);
  EXPECT_EQ(c.timed_paths, 1);

  // A path with no pin off the port's node is paired but not timed
  paths::StaPath straight = p;
  straight.pins.pop_back();
  pairing.event_of.clear();
  pairing.event_of[straight.signature()] = {"d_rise", 2};
  c = paths::compare_paths({straight}, pairing, stimulus, waves, node, source, {"u1:Q"}, half);
  EXPECT_EQ(c.paths, 1);
  EXPECT_EQ(c.timed_paths, 0);
  EXPECT_TRUE(c.arrivals.empty());
  EXPECT_TRUE(c.missing.empty());

  // OpenSTA's arrival on the port's node must be 0 within its printing
  straight.pins[1].arrival_ps = 2e-4;
  EXPECT_NO_THROW(paths::compare_paths({straight}, pairing, stimulus, waves, node, source, {"u1:Q"}, half));
  straight.pins[1].arrival_ps = 3e-4;
  EXPECT_THROW(paths::compare_paths({straight}, pairing, stimulus, waves, node, source, {"u1:Q"}, half), InputError);
}

TEST(PathGroups, PairingCoversTheListingAndTheSpecRowsItsFullCount) {
  int timed = 0, pins = 0, listed_paths = 0;
  for (const auto& g : kGroups) {
    const auto netlist = mapped(g);
    const auto pairing = paths::read_pairing(design(g + ".pairing.csv"));
    const auto paths = listed(g);
    std::set<std::string> signatures;

    // Count the pins off the ports' nets
    std::set<std::string> on_port;
    for (const auto& inst : netlist.instances)
      for (const auto& c : inst.pins)
        if (netlist.port(c.net) && netlist.port(c.net)->input) on_port.insert(inst.name + "/" + c.pin);
    for (const auto& p : paths) {
      signatures.insert(p.signature());
      EXPECT_TRUE(pairing.event_of.count(p.signature())) << g << ": " << p.signature();
      int off = 0;
      for (size_t k = 1; k < p.pins.size(); ++k) off += on_port.count(p.pins[k].pin) ? 0 : 1;
      pins += off;
      timed += off ? 1 : 0;
    }
    for (const auto& [key, value] : pairing.event_of) EXPECT_TRUE(signatures.count(key)) << g << ": " << key;
    listed_paths += static_cast<int>(paths.size());
  }
  EXPECT_EQ(listed_paths, 60);
  EXPECT_EQ(timed, 32);
  EXPECT_EQ(pins, 72);

  // signoff/paths_groups_r.toml holds both slews' counts
  const std::string toml = read_text_file(test::source_dir() + "/signoff/paths_groups_r.toml");
  std::smatch m;
  ASSERT_TRUE(std::regex_search(toml, m, std::regex(R"(figure = "paths_groups\.timed_paths"\nmin = (\d+))")));
  EXPECT_EQ(std::stoi(m[1]), 2 * timed);
  ASSERT_TRUE(std::regex_search(toml, m, std::regex(R"(figure = "paths_groups\.timed_pins"\nmin = (\d+))")));
  EXPECT_EQ(std::stoi(m[1]), 2 * pins);
}

TEST(PathGroups, PairingAtOnePathOfALatchGroupAgainstAHandReadingOfTheWaveform) {
  // The path through the open latch at R1, with the nodes of the run that DHLx2_waves_r1_s10.txt was cut from
  const std::string through = "clk^ _0_/CLK^ _0_/Q^ open/D^ open/Q^ q2^";
  std::vector<paths::StaPath> path;
  for (const auto& p : listed("DHLx2"))
    if (p.signature() == through) path.push_back(p);
  ASSERT_EQ(path.size(), 1u);
  const auto waves = paths::read_waves(read_text_file(test::cases("paths/groups/DHLx2_waves_r1_s10.txt")), "DHLx2_waves_r1_s10.txt");
  const std::map<std::string, std::string> node = {{"clk", "in_clk"}, {"_0_:CLK", "in_clk"}, {"_0_:Q", "w0_0"},
                                                   {"open:D", "w0_2"},  {"open:Q", "w1_0"},    {"q2", "w1_2"}};
  const auto stimulus = paths::read_stimulus(design("DHLx2.events.csv"), design("DHLx2.state.csv"), 300);
  // Keep the committed pairing's row of this path alone
  paths::Pairing pairing = paths::read_pairing(design("DHLx2.pairing.csv"));
  const auto row = pairing.event_of.at(through);
  EXPECT_EQ(row.first, "R1");
  pairing.event_of = {{through, row}};
  const auto fanin = paths::fanin_ports(mapped("DHLx2"), test::catalogue());
  const auto c = paths::compare_paths(path, pairing, stimulus, waves, node, {{"clk", "in_clk"}}, {"_0_:Q", "open:Q"},
                                      {0.35, 0.35, 0.35, 0.35}, &fanin);
  EXPECT_TRUE(c.missing.empty());
  EXPECT_TRUE(c.unpaired.empty());
  EXPECT_EQ(c.timed_paths, 1);
  ASSERT_EQ(c.arrivals.size(), 4u);

  // A hand reading of the file, between the two rows around 0.35 V. clk's ramp: 0.308 V at 505.5 ps and 0.364 V at
  // 506.5 ps, so it crosses at 506.25 ps (the ramp from 500 ps over 12.5 ps). _0_/Q: 0.3350912 and 0.3587047 V at
  // 556 and 557 ps, 556 + 0.0149088 / 0.0236135 = 556.6314 ps, 50.3814 ps after the ramp. open/D: 0.3434785 and
  // 0.3665639 V at 557 and 558 ps, 557.2825 ps. open/Q: 0.3417889 and 0.3585837 V at 602 and 603 ps, 602.4889 ps.
  // q2: 0.3492297 and 0.3657102 V at 606 and 607 ps, 606.0467 ps.
  const double hand[] = {50.3814, 51.0325, 96.2389, 99.7967};

  // OpenSTA from the rising edge at 0 ps, with the wire from open/Q to q2 behind the open latch
  const double sta[] = {50.5626, 51.2083, 96.1263, 99.5770};
  const char* pins[] = {"_0_/Q", "open/D", "open/Q", "q2"};
  for (int k = 0; k < 4; ++k) {
    EXPECT_EQ(c.arrivals[k].pin, pins[k]);
    EXPECT_NEAR(c.arrivals[k].spice_ps, hand[k], 1e-4) << pins[k];
    EXPECT_NEAR(c.arrivals[k].sta_ps, sta[k], 1e-9) << pins[k];
  }
  EXPECT_NEAR(c.arrivals[3].error_pct, (99.5770 - 99.7967) / 99.7967 * 100, 1e-3);

  // Paired with F1, the falling edge, the path is refused
  paths::Pairing wrong = pairing;
  wrong.event_of[through].first = "F1";
  EXPECT_THROW(paths::compare_paths(path, wrong, stimulus, waves, node, {{"clk", "in_clk"}}, {"_0_:Q", "open:Q"}, {0.35, 0.35, 0.35, 0.35}, &fanin),
               InputError);
}
