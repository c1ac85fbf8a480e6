// Tests of the kit's corners
#include <gtest/gtest.h>

#include <filesystem>
#include <regex>
#include <string>
#include <vector>

#include "char/catalogue.hpp"
#include "char/groups.hpp"
#include "char/kit.hpp"
#include "kit_expected.hpp"
#include "liberty/writer.hpp"
#include "scratch_dir.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

using namespace tla;
namespace fs = std::filesystem;

namespace {

// Each corner's card, supply and temperature, with the R flavour's shipped library
using Expected = test::kit::Corner;
const auto& kExpected = test::kit::kCorners;
std::string library(const Expected& e) { return test::kit::shipped_name(test::kit::kFlavours[0], e); }

std::vector<std::string> characterised() {
  std::vector<std::string> out;
  for (const auto& c : test::catalogue().cells)
    if (c.characterised) out.push_back(c.name);
  return out;
}

// Every deck.sp under folder, finished or left by a failed run
std::vector<std::string> decks_under(const std::string& folder) {
  std::vector<std::string> out;
  if (!fs::exists(folder)) return out;
  for (const auto& e : fs::recursive_directory_iterator(folder))
    if (e.path().filename() == "deck.sp") out.push_back(e.path().string());
  return out;
}

// The deck includes the corner's card and runs at its temperature and supply.
void expect_corner_deck(const std::string& path, const Expected& e) {
  const std::string text = test::slurp(path);
  const std::string models = chr::kit_set(e.corner).models;
  EXPECT_TRUE(test::has(text, "\n.include " + models + "\n")) << path;
  EXPECT_TRUE(std::regex_search(text, std::regex("\n\\.temp " + std::string(e.temp) + "\n"))) << path;
  EXPECT_TRUE(std::regex_search(text, std::regex("\nVsupply \\S+ 0 " + std::string(e.vdd) + "\n"))) << path;
  for (const char* card : {"7nm_TT.pm", "7nm_SS.pm", "7nm_FF.pm"})
    EXPECT_TRUE(card == std::string(e.card) || !test::has(text, card)) << path << " includes " << card;
}

}  // namespace

TEST(KitSet, EachCornerTakesItsCardAndShippedLibrary) {
  ASSERT_EQ(chr::kit_corners(), (std::vector<std::string>{"tt", "ss", "ff"}));
  for (const auto& e : kExpected) {
    const auto set = chr::kit_set(e.corner);
    EXPECT_EQ(set.corner, e.corner);
    EXPECT_EQ(fs::path(set.models).filename().string(), e.card);
    EXPECT_EQ(fs::path(set.shipped).filename().string(), library(e));
    EXPECT_TRUE(fs::exists(set.models)) << set.models;
    EXPECT_TRUE(fs::exists(set.shipped)) << set.shipped;
  }
}

TEST(KitSet, ACornerTheKitLacksIsRefused) {
  for (const char* name : {"nokit", "TT", "", "tt "}) {
    try {
      chr::kit_set(name);
      ADD_FAILURE() << "'" << name << "' was taken";
    } catch (const InputError& e) {
      EXPECT_TRUE(test::has(e.what(), "the kit has no corner")) << e.what();
    }
  }
}

// Every command that takes a corner refuses nokit before it reads or writes anything.
TEST(KitSet, EveryCommandRefusesNokitAtOnce) {
  test::ScratchDir dir("corner-nokit");
  for (const std::string command : {"intake", "char", "liberty", "char-report --made-by x", "audit", "audit-report --findings f.csv",
                                    "paths map", "paths wires", "paths run"}) {
    const auto r = test::run_tla(dir.path, command + " --corner nokit --out out");
    EXPECT_EQ(r.exit_code, 2) << command;
    EXPECT_TRUE(test::has(r.output, "the kit has no corner nokit (its corners: tt, ss, ff)")) << command << ": " << r.output;
  }
  EXPECT_FALSE(fs::exists(dir.path + "/out"));
  EXPECT_FALSE(fs::exists(dir.path + "/build"));
}

// Each corner's shipped header gives its own supply and temperature, and the same max_capacitance.
TEST(KitSet, EachCornerHeaderIsReadFromItsLibrary) {
  const auto cells = characterised();
  const auto tt = chr::read_shipped_header(chr::kit_set("tt").shipped, cells);
  for (const auto& e : kExpected) {
    const auto h = chr::read_shipped_header(chr::kit_set(e.corner).shipped, cells);
    EXPECT_EQ(h.simple.at("nom_voltage"), e.vdd) << e.corner;
    EXPECT_EQ(h.simple.at("nom_temperature"), e.temp) << e.corner;
    EXPECT_EQ(h.voltage_map.at(0), (std::pair<std::string, std::string>{"VDD", e.vdd})) << e.corner;
    EXPECT_EQ(h.max_capacitance, tt.max_capacitance) << e.corner;
  }
}

// The written header equals the shipped one on every attribute read, at every corner: the header that tla liberty
// writes, and each committed library of that corner.
TEST(KitSet, WrittenHeaderEqualsTheShippedOneAtEachCorner) {
  const auto cells = characterised();
  const std::string dir = test::temp_dir("corner-header");
  for (const auto& e : kExpected) {
    const auto shipped = chr::read_shipped_header(chr::kit_set(e.corner).shipped, cells);
    auto lib = chr::header_library(shipped);
    lib.name = std::string("header_") + e.corner;
    lib.comment = "test";
    std::vector<std::string> paths = {test::write_temp(dir, lib.name + ".lib", liberty::write_library(lib))};
    for (const auto& cell : cells) paths.push_back(test::source_dir() + "/liberty/" + e.corner + "/" + cell + ".lib");
    for (const auto& path : paths) {
      const bool committed = path.find("/liberty/") != std::string::npos;
      const std::vector<std::string> own = committed ? std::vector<std::string>{fs::path(path).stem().string()} : std::vector<std::string>{};
      const auto written = chr::read_shipped_header(path, own);
      for (const auto& a : chr::kHeaderAttributes) EXPECT_EQ(written.simple.at(a), shipped.simple.at(a)) << path << ": " << a;
      EXPECT_EQ(written.capacitive_load_unit, shipped.capacitive_load_unit) << path;
      EXPECT_EQ(written.voltage_map, shipped.voltage_map) << path;
      for (const auto& cell : own) EXPECT_EQ(written.max_capacitance.at(cell), shipped.max_capacitance.at(cell)) << path;
      if (committed) {
        const std::string text = test::slurp(path);
        EXPECT_TRUE(test::has(text, "Written by tla liberty (TopologyLoadAudit)")) << path;
        EXPECT_TRUE(test::has(text, " at corner " + std::string(e.corner) + "; header attributes as read from " + library(e))) << path;
      }
    }
  }
}

// Each corner's decks of intake, characterisation, the study and the timed-path gate include that corner's model card
// and run at its temperature and supply. Intake runs ngspice; the other steps run a stand-in that fails at once, so
// their decks stay in the failed runs' folders.
TEST(KitSet, EachCornerDecksIncludeItsCardTemperatureAndSupply) {
  const std::string src = test::source_dir();
  const std::string catalogue = "--catalogue '" + src + "/cells/asap7_seq.json' ";
  const std::string cell = "DFFHQNx2_ASAP7_75t_R";
  for (const auto& e : kExpected) {
    test::ScratchDir dir(std::string("corner-decks-") + e.corner);
    const std::string corner = std::string("--corner ") + e.corner + " ";

    // Intake
    auto r = test::run_tla(dir.path, "intake " + corner + catalogue + "--out cells --check-deck '" + src + "/decks/intake_check.sp' --workers 2");
    ASSERT_EQ(r.exit_code, 0) << r.output;
    EXPECT_TRUE(test::has(r.output, "header of " + fs::path(library(e)).stem().string() + " read")) << r.output;
    auto decks = decks_under(dir.path + "/cells/" + e.corner + "/proof");
    EXPECT_EQ(decks.size(), 6u);
    for (const auto& d : decks) expect_corner_deck(d, e);

    // Characterisation
    const std::string no_ngspice = "TLA_NGSPICE=/bin/false";
    r = test::run_tla(dir.path, "char " + corner + catalogue + "--cells cells --out char --deck '" + src + "/decks/arc_delay.sp' --pin-cap-deck '" +
                                    src + "/decks/pin_cap.sp' --workers 2 --cell " + cell,
                      no_ngspice);
    EXPECT_EQ(r.exit_code, 2);
    decks = decks_under(dir.path + "/char/" + e.corner + "/" + cell);
    EXPECT_GT(decks.size(), 40u);
    for (const auto& d : decks) expect_corner_deck(d, e);

    // The study
    ASSERT_EQ(test::run_tla(dir.path, "wire --cases '" + src + "/tests/cases/rc' --out wire").exit_code, 0);
    r = test::run_tla(dir.path, "audit " + corner + catalogue + "--cells cells --libs '" + src + "/liberty' --deck '" + src +
                                    "/decks/audit_tree.sp' --sta-script '" + src + "/sta/audit_tree.tcl' --port-deck '" + src +
                                    "/decks/audit_port.sp' --port-script '" + src + "/sta/audit_port.tcl' --cases '" + src +
                                    "/tests/cases/rc' --wire wire --tree chain_03 --slew 80 --no-port --workers 2 --out audit --cell " + cell,
                      no_ngspice);
    EXPECT_EQ(r.exit_code, 2);
    decks = decks_under(dir.path + "/audit/" + e.corner);
    EXPECT_GE(decks.size(), 1u);
    for (const auto& d : decks) expect_corner_deck(d, e);

    // The timed-path gate
    const std::string design = src + "/tests/cases/designs/paths_block";
    r = test::run_tla(dir.path, "paths map " + corner + catalogue + "--libs '" + src + "/liberty' --out paths --design '" + design + ".v'");
    ASSERT_EQ(r.exit_code, 0) << r.output;
    r = test::run_tla(dir.path, "paths run " + corner + catalogue + "--libs '" + src + "/liberty' --out paths --design '" + design +
                                    "' --cells cells --deck '" + src + "/decks/path.sp' --tcl '" + src + "/sta/paths.tcl' --drives-tcl '" + src +
                                    "/sta/drives.tcl' --slew 10",
                      no_ngspice);
    EXPECT_EQ(r.exit_code, 2);
    decks = decks_under(dir.path + "/paths/" + e.corner + "/runs");
    EXPECT_EQ(decks.size(), 1u);
    for (const auto& d : decks) expect_corner_deck(d, e);
  }
}
