// Tests of the kit's flavours
#include <gtest/gtest.h>

#include <filesystem>
#include <regex>
#include <string>
#include <vector>

#include "char/catalogue.hpp"
#include "char/groups.hpp"
#include "char/kit.hpp"
#include "liberty/writer.hpp"
#include "scratch_dir.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

using namespace tla;
namespace fs = std::filesystem;

namespace {

// Each flavour's files and device models, as the kit names them
struct Flavour {
  const char* flavour;
  const char* netlist;
  const char* lef;
  const char* suffix;
  const char* threshold;
  const char* nmos;
  const char* pmos;
};
const Flavour kFlavours[] = {
    {"R", "asap7sc7p5t_28_R.sp", "asap7sc7p5t_28_R_1x_220121a.lef", "_ASAP7_75t_R", "RVT", "nmos_rvt", "pmos_rvt"},
    {"L", "asap7sc7p5t_28_L.sp", "asap7sc7p5t_28_L_1x_220121a.lef", "_ASAP7_75t_L", "LVT", "nmos_lvt", "pmos_lvt"},
    {"SL", "asap7sc7p5t_28_SL.sp", "asap7sc7p5t_28_SL_1x_220121a.lef", "_ASAP7_75t_SL", "SLVT", "nmos_slvt", "pmos_slvt"}};

// Each corner's card, shipped library part, supply and temperature
struct Corner {
  const char* corner;
  const char* card;
  const char* library;
  const char* vdd;
  const char* temp;
};
const Corner kCorners[] = {{"tt", "7nm_TT.pm", "TT", "0.7", "25"}, {"ss", "7nm_SS.pm", "SS", "0.63", "100"}, {"ff", "7nm_FF.pm", "FF", "0.77", "0"}};

std::string shipped_name(const Flavour& f, const Corner& c) {
  return std::string("asap7sc7p5t_SEQ_") + f.threshold + "_" + c.library + "_nldm_220123.lib";
}

std::vector<std::string> characterised(const std::string& flavour) {
  std::vector<std::string> out;
  for (const auto& c : chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json", flavour).cells)
    if (c.characterised) out.push_back(c.name);
  return out;
}

std::vector<std::string> decks_under(const std::string& folder) {
  std::vector<std::string> out;
  if (!fs::exists(folder)) return out;
  for (const auto& e : fs::recursive_directory_iterator(folder))
    if (e.path().filename() == "deck.sp") out.push_back(e.path().string());
  return out;
}

}  // namespace

TEST(KitFlavour, EachSetTakesItsNetlistCardAndShippedLibrary) {
  ASSERT_EQ(chr::kit_flavours(), (std::vector<std::string>{"R", "L", "SL"}));
  for (const auto& f : kFlavours)
    for (const auto& c : kCorners) {
      SCOPED_TRACE(std::string(f.flavour) + "/" + c.corner);
      const auto set = chr::kit_set(f.flavour, c.corner);
      EXPECT_EQ(set.flavour, f.flavour);
      EXPECT_EQ(set.corner, c.corner);
      EXPECT_EQ(fs::path(set.netlist).filename().string(), f.netlist);
      EXPECT_EQ(fs::path(set.lef).filename().string(), f.lef);
      EXPECT_EQ(set.suffix, f.suffix);
      EXPECT_EQ(fs::path(set.models).filename().string(), c.card);
      EXPECT_EQ(fs::path(set.shipped).filename().string(), shipped_name(f, c));
      for (const auto& path : {set.netlist, set.lef, set.models, set.shipped}) EXPECT_TRUE(fs::exists(path)) << path;
    }

  // The R flavour is the default, and keeps the plain file names
  const auto r = chr::kit_set("ss");
  EXPECT_EQ(r.flavour, "R");
  EXPECT_EQ(r.header_file(), "header.json");
  EXPECT_EQ(r.absent_file(), "absent.txt");
  EXPECT_EQ(chr::kit_set("SL", "ss").header_file(), "header_SL.json");
  EXPECT_EQ(chr::kit_set("L", "ff").absent_file(), "absent_L.txt");
}

TEST(KitFlavour, AFlavourTheKitLacksIsRefused) {
  for (const char* name : {"nokit", "r", "LVT", "", "L "}) {
    try {
      chr::kit_set(name, "tt");
      ADD_FAILURE() << "'" << name << "' was taken";
    } catch (const InputError& e) {
      EXPECT_TRUE(test::has(e.what(), "the kit has no flavour " + std::string(name) + " (its flavours: R, L, SL)")) << e.what();
    }
    EXPECT_THROW(chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json", name), InputError) << name;
  }
}

// Every command that takes a set refuses the flavour nokit before it reads or writes anything.
TEST(KitFlavour, EveryCommandRefusesNokitAtOnce) {
  test::ScratchDir dir("flavour-nokit");
  for (const std::string command : {"intake", "char", "liberty", "char-report --made-by x"}) {
    const auto r = test::run_tla(dir.path, command + " --flavour nokit --out out");
    EXPECT_EQ(r.exit_code, 2) << command;
    EXPECT_TRUE(test::has(r.output, "the kit has no flavour nokit (its flavours: R, L, SL)")) << command << ": " << r.output;
  }
  EXPECT_FALSE(fs::exists(dir.path + "/out"));
  EXPECT_FALSE(fs::exists(dir.path + "/build"));
}

// The catalogue holds each cell once; read for a flavour, every cell takes its suffix and is the flavour's netlist's
// subckt with the same ports, in order.
TEST(KitFlavour, TheCatalogueNamesEachCellInEachFlavour) {
  const std::string path = test::source_dir() + "/cells/asap7_seq.json";
  const auto r = chr::read_catalogue(path);
  for (const auto& f : kFlavours) {
    SCOPED_TRACE(f.flavour);
    const auto cat = chr::read_catalogue(path, f.flavour);
    EXPECT_EQ(fs::path(cat.netlist).filename().string(), f.netlist);
    const auto ports = chr::subckt_ports(read_text_file(chr::expand_env(cat.netlist, "test")));
    ASSERT_EQ(cat.cells.size(), r.cells.size());
    for (size_t i = 0; i < cat.cells.size(); ++i) {
      const auto& cell = cat.cells[i];
      const std::string stem = r.cells[i].name.substr(0, r.cells[i].name.size() - std::string("_ASAP7_75t_R").size());
      EXPECT_EQ(cell.name, stem + f.suffix);
      ASSERT_TRUE(ports.count(cell.name)) << cell.name;
      EXPECT_EQ(ports.at(cell.name), cell.ports) << cell.name;
      EXPECT_EQ(cell.ports, r.cells[i].ports);
      EXPECT_EQ(cell.arcs.size(), r.cells[i].arcs.size());
      EXPECT_EQ(cell.characterised, r.cells[i].characterised);
    }
  }

  // A catalogue cell not named as R names it is refused
  const std::string dir = test::temp_dir("flavour-catalogue");
  const std::string bad = test::replaced(read_text_file(path), "\"name\": \"DFFLQx4_ASAP7_75t_R\"", "\"name\": \"DFFLQx4_ASAP7_75t_L\"");
  EXPECT_THROW(chr::read_catalogue(test::write_temp(dir, "cat.json", bad), "L"), InputError);
  fs::remove_all(dir);
}

// Each set's shipped header: its own supply and temperature, the R header's attributes otherwise, and the same
// max_capacitance in all nine. The header that tla liberty writes equals it on every attribute read.
TEST(KitFlavour, EachSetHeaderIsReadFromItsLibraryAndWrittenAsRead) {
  const auto r_tt = chr::read_shipped_header(chr::kit_set("R", "tt").shipped, characterised("R"));
  const std::string dir = test::temp_dir("flavour-header");
  for (const auto& f : kFlavours)
    for (const auto& c : kCorners) {
      SCOPED_TRACE(std::string(f.flavour) + "/" + c.corner);
      const auto cells = characterised(f.flavour);
      const auto shipped = chr::read_shipped_header(chr::kit_set(f.flavour, c.corner).shipped, cells);
      EXPECT_EQ(shipped.library, fs::path(shipped_name(f, c)).stem().string());
      EXPECT_EQ(shipped.simple.at("nom_voltage"), c.vdd);
      EXPECT_EQ(shipped.simple.at("nom_temperature"), c.temp);
      EXPECT_EQ(shipped.voltage_map.at(0), (std::pair<std::string, std::string>{"VDD", c.vdd}));
      for (size_t i = 0; i < cells.size(); ++i) EXPECT_EQ(shipped.max_capacitance.at(cells[i]), r_tt.max_capacitance.at(characterised("R")[i]));

      auto lib = chr::header_library(shipped);
      lib.name = std::string("header_") + f.flavour + "_" + c.corner;
      lib.comment = "test";
      const auto written = chr::read_shipped_header(test::write_temp(dir, lib.name + ".lib", liberty::write_library(lib)), {});
      for (const auto& a : chr::kHeaderAttributes) EXPECT_EQ(written.simple.at(a), shipped.simple.at(a)) << a;
      EXPECT_EQ(written.capacitive_load_unit, shipped.capacitive_load_unit);
      EXPECT_EQ(written.voltage_map, shipped.voltage_map);
    }
  fs::remove_all(dir);
}

// Intake of each L and SL set writes the flavour's cells beside R's: netlists of the flavour's devices, its own
// header, and proof decks that include the set's netlist and model card. tla char's decks (run with a stand-in that
// fails at once) include them too.
TEST(KitFlavour, EachSetDecksIncludeItsNetlistAndCard) {
  const std::string src = test::source_dir();
  const std::string catalogue = "--catalogue '" + src + "/cells/asap7_seq.json' ";
  test::ScratchDir dir("flavour-decks");
  for (const auto& f : kFlavours) {
    if (std::string(f.flavour) == "R") continue;
    for (const auto& c : kCorners) {
      SCOPED_TRACE(std::string(f.flavour) + "/" + c.corner);
      const std::string set = std::string("--flavour ") + f.flavour + " --corner " + c.corner + " ";
      const std::string cells_dir = dir.path + "/cells/" + c.corner;

      // Intake
      auto r = test::run_tla(dir.path, "intake " + set + catalogue + "--out cells --check-deck '" + src + "/decks/intake_check.sp' --workers 2");
      ASSERT_EQ(r.exit_code, 0) << r.output;
      EXPECT_TRUE(test::has(r.output, "header of " + fs::path(shipped_name(f, c)).stem().string() + " read into cells/" + c.corner +
                                          "/header_" + f.flavour + ".json"))
          << r.output;
      EXPECT_TRUE(fs::exists(cells_dir + "/header_" + std::string(f.flavour) + ".json"));
      EXPECT_TRUE(fs::exists(cells_dir + "/absent_" + std::string(f.flavour) + ".txt"));
      EXPECT_FALSE(fs::exists(cells_dir + "/header.json"));
      for (const auto& name : characterised(f.flavour)) {
        const std::string text = test::slurp(cells_dir + "/" + name + ".sp");
        EXPECT_TRUE(test::has(text, "from " + chr::kit_set(f.flavour, c.corner).netlist + ", prepared by tla intake")) << name;
        EXPECT_TRUE(test::has(text, std::string(" ") + f.nmos + " ")) << name;
        EXPECT_TRUE(test::has(text, std::string(" ") + f.pmos + " ")) << name;
        for (const char* other : {"nmos_rvt", "pmos_rvt", f.flavour == std::string("L") ? "nmos_slvt" : "nmos_lvt"})
          EXPECT_FALSE(test::has(text, std::string(" ") + other + " ")) << name << " holds " << other;
      }
      const auto proof = decks_under(cells_dir + "/proof");
      size_t own = 0;
      for (const auto& d : proof) {
        const std::string text = test::slurp(d);
        if (!test::has(d, std::string(f.suffix) + "/")) continue;
        ++own;
        EXPECT_TRUE(std::regex_search(text, std::regex("\n\\.include \\S+/cells/" + std::string(c.corner) + "/\\w+" + f.suffix + "\\.sp\n"))) << d;
        EXPECT_TRUE(test::has(text, "\n.include " + chr::kit_set(f.flavour, c.corner).models + "\n")) << d;
        EXPECT_TRUE(test::has(text, std::string("\nVsupply vdd 0 ") + c.vdd + "\n")) << d;
        EXPECT_TRUE(test::has(text, std::string("\n.temp ") + c.temp + "\n")) << d;
      }
      EXPECT_EQ(own, 6u);

      // Characterisation
      const std::string cell = std::string("DFFHQNx2") + f.suffix;
      r = test::run_tla(dir.path, "char " + set + catalogue + "--cells cells --out char --deck '" + src + "/decks/arc_delay.sp' --pin-cap-deck '" +
                                      src + "/decks/pin_cap.sp' --workers 2 --cell " + cell,
                        "TLA_NGSPICE=/bin/false");
      EXPECT_EQ(r.exit_code, 2);
      const auto decks = decks_under(dir.path + "/char/" + c.corner + "/" + cell);
      EXPECT_GT(decks.size(), 40u);
      for (const auto& d : decks) {
        const std::string text = test::slurp(d);
        EXPECT_TRUE(test::has(text, "/cells/" + std::string(c.corner) + "/" + cell + ".sp\n")) << d;
        EXPECT_TRUE(test::has(text, "\n.include " + chr::kit_set(f.flavour, c.corner).models + "\n")) << d;
        for (const char* card : {"7nm_TT.pm", "7nm_SS.pm", "7nm_FF.pm"})
          EXPECT_TRUE(card == std::string(c.card) || !test::has(text, card)) << d << " includes " << card;
      }

      // The R name is not a cell of this flavour
      r = test::run_tla(dir.path, "char " + set + catalogue + "--cells cells --out char --deck '" + src + "/decks/arc_delay.sp' --pin-cap-deck '" +
                                      src + "/decks/pin_cap.sp' --cell DFFHQNx2_ASAP7_75t_R",
                        "TLA_NGSPICE=/bin/false");
      EXPECT_EQ(r.exit_code, 2);
      EXPECT_TRUE(test::has(r.output, "no cell DFFHQNx2_ASAP7_75t_R in the catalogue")) << r.output;
    }
  }
}
