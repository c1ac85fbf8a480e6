// Tests of the study at a set
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <set>

#include "char/arcs.hpp"
#include "char/kit.hpp"
#include "liberty/reader.hpp"
#include "scratch_dir.hpp"
#include "spice/deck.hpp"
#include "study/port.hpp"
#include "study/sta_views.hpp"
#include "study/study_set.hpp"
#include "study/tree_sim.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

using namespace tla;
namespace fs = std::filesystem;

namespace {

// The set's own thresholds, from its shipped library
chr::Thresholds set_thresholds(const std::string& flavour, const std::string& corner) {
  std::vector<std::string> cells;
  for (const auto& c : chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json", flavour).cells)
    if (c.characterised) cells.push_back(c.name);
  return chr::thresholds_of(chr::read_shipped_header(chr::kit_set(flavour, corner).shipped, cells));
}

// A study deck of DFFHQNx2 driving chain_03 at 80 ps
std::string study_deck(const chr::Thresholds& th, const std::string& models, const std::string& netlist) {
  const auto cat = test::catalogue();
  const auto& cell = cat.cell("DFFHQNx2_ASAP7_75t_R");
  const auto tree = rc::read_spef(study::cell_spef(test::committed("chain_03"), "QN"), "t.spef").at(0);
  const auto plan = chr::plan_arc(cell, cell.arcs[0], cell.arcs[0].side_states[0], th, 80, 20);
  return study::tree_deck(spice::read_template(test::source_dir() + "/decks/audit_tree.sp"), plan, cell, th, models, netlist,
                          study::tree_pacing(plan, 1, 100), tree);
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  const auto at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("no '" + from + "' to replace");
  return text.replace(at, from.size(), to);
}

std::string error_of(const std::function<void()>& f) {
  try {
    f();
  } catch (const std::exception& e) {
    return e.what();
  }
  return "";
}

}  // namespace

// R keeps OUT/CORNER and every other flavour writes OUT/FLAVOUR-CORNER; each folder reads back as its set, and a
// name of no set is refused.
TEST(StudySet, EverySetHasAFolderOfItsOwn) {
  std::set<std::string> folders;
  for (const auto& flavour : chr::kit_flavours())
    for (const auto& corner : chr::kit_corners()) {
      const auto set = chr::kit_set(flavour, corner);
      const std::string folder = study::set_folder(set);
      EXPECT_TRUE(folders.insert(folder).second) << folder;
      const auto back = study::set_of_folder(folder, "test");
      EXPECT_EQ(back.flavour, flavour);
      EXPECT_EQ(back.corner, corner);
    }
  EXPECT_EQ(study::set_folder(chr::kit_set("R", "tt")), "tt");
  EXPECT_EQ(study::set_folder(chr::kit_set("SL", "ss")), "SL-ss");
  EXPECT_EQ(study::set_name(chr::kit_set("L", "ff")), "L/ff");
  for (const char* name : {"R-tt", "nokit-tt", "L-", "-tt", "L-nokit", "TT", "audit", ""})
    EXPECT_THROW(study::set_of_folder(name, "test"), InputError) << name;
}

// The decks of the ss set hold its card, netlist, 100 C and 0.63 V; the same deck with the tt card, with the tt
// card beside its own, a .lib section, or the tt set's temperature or supply is refused.
TEST(StudySet, SsDeckWithTheTtCardFails) {
  const auto ss = chr::kit_set("ss"), tt = chr::kit_set("tt");
  const auto th = set_thresholds("R", "ss");
  ASSERT_EQ(th.vdd, 0.63);
  ASSERT_EQ(th.temp, 100);
  const std::string netlist = "/build/cells/ss/DFFHQNx2_ASAP7_75t_R.sp";
  const std::string deck = study_deck(th, ss.models, netlist);
  EXPECT_NO_THROW(study::check_set_deck(deck, ss.models, netlist, th, "ss deck"));
  EXPECT_TRUE(test::has(deck, "\n.include " + ss.models + "\n"));

  // Refuse the tt card
  const std::string tt_card = replaced(deck, ".include " + ss.models, ".include " + tt.models);
  EXPECT_TRUE(test::has(error_of([&] { study::check_set_deck(tt_card, ss.models, netlist, th, "ss deck"); }), "not the set's model card"));
  const std::string both = replaced(deck, ".include " + ss.models, ".include " + ss.models + "\n.include " + tt.models);
  EXPECT_THROW(study::check_set_deck(both, ss.models, netlist, th, "ss deck"), InputError);
  EXPECT_THROW(study::check_set_deck(replaced(deck, ".include " + ss.models, ".lib " + ss.models + " ss"), ss.models, netlist, th, "ss deck"),
               InputError);

  // Refuse the tt set's operating point
  const auto tt_th = set_thresholds("R", "tt");
  EXPECT_THROW(study::check_set_deck(study_deck(tt_th, ss.models, netlist), ss.models, netlist, th, "ss deck"), InputError);
  EXPECT_TRUE(test::has(error_of([&] { study::check_set_deck(replaced(deck, ".temp 100", ".temp 25"), ss.models, netlist, th, "d"); }),
                        "runs at 25 C, not the set's 100 C"));
  EXPECT_TRUE(test::has(error_of([&] { study::check_set_deck(replaced(deck, " 0 0.63\n", " 0 0.7\n"), ss.models, netlist, th, "d"); }),
                        "the supply is 0.7 V, not the set's 0.63 V"));

  // Refuse a deck that cannot show its set
  EXPECT_THROW(study::check_set_deck(replaced(deck, ".temp 100\n", ""), ss.models, netlist, th, "d"), InputError);
  EXPECT_THROW(study::check_set_deck(replaced(deck, ".temp 100", ".temp hot"), ss.models, netlist, th, "d"), InputError);
  EXPECT_THROW(study::check_set_deck(deck, ss.models, "/build/cells/tt/DFFHQNx2_ASAP7_75t_R.sp", th, "d"), InputError);
  EXPECT_THROW(study::check_set_deck(replaced(deck, "Vsupply", "Vother"), ss.models, netlist, th, "d"), InputError);
}

// A written library of the tt set is refused at ss, by its nom_voltage; every committed library holds its set's.
TEST(StudySet, LibraryOfAnotherCornerIsRefused) {
  const std::string cell = "DFFHQNx2_ASAP7_75t_R";
  for (const auto& corner : chr::kit_corners()) {
    const auto th = set_thresholds("R", corner);
    for (const auto& other : chr::kit_corners()) {
      const auto lib = liberty::read_library_file(test::source_dir() + "/liberty/" + other + "/" + cell + ".lib");
      if (other == corner) {
        EXPECT_NO_THROW(study::check_library_set(lib, th)) << corner;
      } else {
        EXPECT_TRUE(test::has(error_of([&] { study::check_library_set(lib, th); }), "a library of another corner")) << corner << " " << other;
      }
    }
  }

  // Refuse a library without its operating point
  auto lib = liberty::read_library_file(test::source_dir() + "/liberty/ss/" + cell + ".lib");
  lib.attributes.erase(std::remove_if(lib.attributes.begin(), lib.attributes.end(), [](const auto& a) { return a.first == "nom_temperature"; }),
                       lib.attributes.end());
  EXPECT_THROW(study::check_library_set(lib, set_thresholds("R", "ss")), InputError);
}

// OpenSTA's operating point, in single precision, is held within 2^-23 of the set's: a case just inside and just
// past the limit, a missing, doubled or garbled line.
TEST(StudySet, OpenStaOperatingPointJustPastTheLimit) {
  const auto th = set_thresholds("R", "ss");
  const auto read = [](const std::string& text) { return study::read_sta_conditions(text, "s.log"); };
  const auto c = read("read\ntla_conditions voltage 0.6299999952316284 temperature 100.0\ntla_done\n");
  EXPECT_DOUBLE_EQ(c.voltage, 0.6299999952316284);
  EXPECT_EQ(c.temperature, 100);
  EXPECT_NO_THROW(study::check_sta_conditions(c, th, "s"));
  EXPECT_THROW(study::check_sta_conditions(c, set_thresholds("R", "tt"), "s"), RunError);

  const double unit = std::ldexp(1.0, -23);
  study::StaConditions near = c;
  near.voltage = 0.63 * (1 + 0.9 * unit);
  EXPECT_NO_THROW(study::check_sta_conditions(near, th, "s"));
  near.voltage = 0.63 + 1.1 * unit;
  EXPECT_THROW(study::check_sta_conditions(near, th, "s"), RunError);
  near = c;
  near.temperature = 100 * (1 + 1.1 * unit);
  EXPECT_THROW(study::check_sta_conditions(near, th, "s"), RunError);

  EXPECT_THROW(read("tla_done\n"), InputError);
  EXPECT_TRUE(test::has(error_of([&] { read("tla_conditions none\n"); }), "no default_operating_conditions"));
  EXPECT_THROW(read("tla_conditions voltage 0.63 temperature 100\ntla_conditions voltage 0.63 temperature 100\n"), InputError);
  EXPECT_THROW(read("tla_conditions voltage 0.63\n"), InputError);
  EXPECT_THROW(read("tla_conditions voltage 0.6.3 temperature 100\n"), InputError);
}

// An OpenSTA session of the port prints the operating point of the set's header: 0.63 V and 100 C at ss, 0.77 V and
// 0 C at ff. A library with no operating_conditions group still runs, and its log is refused.
TEST(StudySet, OpenStaSessionTakesTheSetsOperatingPoint) {
  test::ScratchDir dir("set-sta");
  const auto tree = test::committed("chain_03");
  std::ofstream(dir.path + "/chain_03.spef") << study::port_spef(tree);
  std::ofstream(dir.path + "/chain_03.v") << study::port_verilog(tree);
  for (const char* corner : {"ss", "ff"}) {
    const auto set = chr::kit_set(corner);
    const auto header = chr::read_shipped_header(set.shipped, {});
    std::ofstream(dir.path + "/ports_" + corner + ".lib") << study::port_library(header);
    study::StaSession s;
    s.liberty = dir.path + "/ports_" + corner + ".lib";
    s.verilog = dir.path + "/chain_03.v";
    s.spef = dir.path + "/chain_03.spef";
    s.top = "chain_03";
    s.calculator = "dmp_ceff_elmore";
    s.clock = s.related = s.driver = "in";
    s.slew_ps = 80;
    s.sinks = {"s1"};
    s.pin_loads_ff.push_back(tree.nodes[tree.sinks()[0]].c_pin_ff);
    const std::string log = std::string("port_") + corner + ".log";
    const std::string text = study::run_sta_session(s, test::source_dir() + "/sta/audit_port.tcl", dir.path, log);
    const auto c = study::read_sta_conditions(text, log);
    std::cout << corner << ": OpenSTA took " << c.voltage << " V and " << c.temperature << " C\n";
    const auto th = chr::thresholds_of(header);
    EXPECT_NO_THROW(study::check_sta_conditions(c, th, log));
    EXPECT_THROW(study::check_sta_conditions(c, set_thresholds("R", "tt"), log), RunError);
  }

  // A library without operating conditions runs, and its log is refused
  study::StaSession s;
  s.liberty = test::source_dir() + "/sta/ports_only.lib";
  s.verilog = dir.path + "/chain_03.v";
  s.spef = dir.path + "/chain_03.spef";
  s.top = "chain_03";
  s.calculator = "dmp_ceff_elmore";
  s.clock = s.related = s.driver = "in";
  s.slew_ps = 80;
  s.sinks = {"s1"};
  s.pin_loads_ff.push_back(tree.nodes[tree.sinks()[0]].c_pin_ff);
  const std::string text = study::run_sta_session(s, test::source_dir() + "/sta/audit_port.tcl", dir.path, "bare.log");
  EXPECT_THROW(study::read_sta_conditions(text, "bare.log"), InputError);
}

// run.csv reads back as written; a missing, garbled or cut file, or a count that is not whole, is refused.
TEST(StudySet, RunFileRoundTripAndRefusals) {
  test::ScratchDir dir("set-run");
  study::StudyRun run;
  run.flavour = "L";
  run.corner = "ss";
  run.wall_s = 812.4;
  run.ngspice_cpu_s = 1500.2;
  run.sta_cpu_s = 95.5;
  run.workers = 2;
  run.ngspice_runs = 400;
  run.runs_reused = 3;
  run.sta_sessions = 600;
  run.findings = 9000;
  const std::string path = dir.path + "/run.csv";
  study::write_study_run(path, run);
  const auto back = study::read_study_run(path);
  EXPECT_EQ(back.flavour, "L");
  EXPECT_EQ(back.corner, "ss");
  EXPECT_EQ(back.wall_s, 812.4);
  EXPECT_EQ(back.ngspice_cpu_s, 1500.2);
  EXPECT_EQ(back.sta_cpu_s, 95.5);
  EXPECT_EQ(back.workers, 2);
  EXPECT_EQ(back.ngspice_runs, 400);
  EXPECT_EQ(back.runs_reused, 3);
  EXPECT_EQ(back.sta_sessions, 600);
  EXPECT_EQ(back.findings, 9000);

  EXPECT_THROW(study::read_study_run(dir.path + "/none.csv"), InputError);
  const std::string text = test::slurp(path);
  std::ofstream(dir.path + "/cut.csv") << text.substr(0, text.rfind('\n', text.size() - 2) + 1);
  EXPECT_THROW(study::read_study_run(dir.path + "/cut.csv"), InputError);
  std::ofstream(dir.path + "/edited.csv") << replaced(text, "812.4", "81.4");
  EXPECT_THROW(study::read_study_run(dir.path + "/edited.csv"), InputError);
  run.workers = 0;
  study::write_study_run(dir.path + "/idle.csv", run);
  EXPECT_THROW(study::read_study_run(dir.path + "/idle.csv"), InputError);
  write_result_csv(dir.path + "/half.csv",
                   {"flavour", "corner", "wall_s", "ngspice_cpu_s", "sta_cpu_s", "workers", "ngspice_runs", "ngspice_runs_reused", "sta_sessions", "findings"},
                   {{"L", "ss", "1", "1", "1", "2", "4.5", "0", "1", "1"}});
  EXPECT_TRUE(test::has(error_of([&] { study::read_study_run(dir.path + "/half.csv"); }), "ngspice_runs is not a count"));
}

// tla audit and tla audit-report refuse the flavour nokit before they read or write anything, and a flavour's study
// reads that flavour's own header.
TEST(StudySet, CommandsTakeTheFlavour) {
  test::ScratchDir dir("set-flavour");
  for (const std::string command : {"audit --out out", "audit-report --findings out/tt/findings.csv --out out/r.md",
                                    "audit-report --findings out/tt/findings.csv --corner tt --out out/r.md"}) {
    const auto r = test::run_tla(dir.path, command + " --flavour nokit");
    EXPECT_EQ(r.exit_code, 2) << command;
    EXPECT_TRUE(test::has(r.output, "the kit has no flavour nokit (its flavours: R, L, SL)")) << command << ": " << r.output;
  }
  EXPECT_FALSE(fs::exists(dir.path + "/out"));
  EXPECT_FALSE(fs::exists(dir.path + "/build"));

  const auto r = test::run_tla(dir.path, "audit --flavour L --corner ss --cells cells --catalogue '" + test::source_dir() + "/cells/asap7_seq.json'");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_TRUE(test::has(r.output, "cells/ss/header_L.json")) << r.output;
  EXPECT_FALSE(fs::exists(dir.path + "/build/audit/L-ss/findings.csv"));
}
