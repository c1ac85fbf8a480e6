// Tests of the playback's figures and of tla playback
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <regex>

#include "char/arcs.hpp"
#include "char/catalogue.hpp"
#include "char/kit.hpp"
#include "liberty/reader.hpp"
#include "playback/figures.hpp"
#include "rc/elmore.hpp"
#include "scratch_dir.hpp"
#include "spice/deck.hpp"
#include "spice/runner.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"
#include "wire/model.hpp"
#include "wire/netlist.hpp"
#include "wire/written.hpp"

using namespace tla;
namespace fs = std::filesystem;

namespace {

// One run's values, the same at both output edges
struct RunValues {
  double driver = 40, driver_slew = 20;
  std::vector<double> sinks{50, 100}, slews{25, 60}, played{50, 100}, played_slews{25, 60};
};

study::TreeResult result(const RunValues& v, bool pi) {
  study::TreeResult r;
  const char* edges[2] = {"rise", "fall"};
  for (int k = 0; k < 2; ++k) {
    auto& e = r.events[k];
    e.edge = edges[k];
    e.driver_ps = v.driver;
    e.driver_slew_ps = v.driver_slew;
    if (!pi) {
      e.sink_ps = v.sinks;
      e.sink_slew_ps = v.slews;
    }
    e.played_ps = v.played;
    e.played_slew_ps = v.played_slews;
  }
  return r;
}

// unbal_06_n1 has two sinks, s2 and s1 in the tree's order.
const rc::Tree& two_sinks() {
  static const rc::Tree tree = test::committed("unbal_06_n1");
  return tree;
}

playback::TreeFigures judge(const RunValues& full, const RunValues& pi) {
  return playback::judge_tree(two_sinks(), result(full, false), result(pi, true));
}

}  // namespace

// The bound is 5% of the tree's value or 2 ps, whichever is larger, so 2 ps up to 40 ps.
TEST(PlaybackFigures, RatioJustInsideAndJustPastItsBound) {
  EXPECT_DOUBLE_EQ(playback::bound_ps(30), 2);
  EXPECT_DOUBLE_EQ(playback::bound_ps(40), 2);
  EXPECT_DOUBLE_EQ(playback::bound_ps(100), 5);
  EXPECT_DOUBLE_EQ(playback::bound_ps(-100), 5);
  EXPECT_LT(playback::ratio(31.99, 30), 1);
  EXPECT_GT(playback::ratio(32.01, 30), 1);
  EXPECT_LT(playback::ratio(28.01, 30), 1);
  EXPECT_GT(playback::ratio(27.99, 30), 1);
  EXPECT_LT(playback::ratio(104.99, 100), 1);
  EXPECT_GT(playback::ratio(105.01, 100), 1);
  EXPECT_THROW(playback::ratio(std::nan(""), 100), RunError);
}

// Each figure of a tree just inside and just past its bound at the second sink (arrival 100 ps, wire delay 60 ps,
// slew 60 ps) or the driver pin (40 ps, slew 20 ps).
TEST(PlaybackFigures, EachFigureJustInsideAndJustPastOne) {
  const RunValues clean;
  const auto none = judge(clean, clean);
  EXPECT_FALSE(none.misses());
  EXPECT_EQ(none.sink_edges, 4u);
  for (int k = 0; k < playback::kFigures; ++k) EXPECT_DOUBLE_EQ(none.worst[k].ratio, 0) << playback::kFigureNames[k];

  struct Case {
    playback::Figure figure;
    double inside, past;
    std::function<void(RunValues& full, RunValues& pi, double value)> set;
  };
  const std::vector<Case> cases = {
      {playback::transfer_delay, 102.99, 103.01, [](RunValues& f, RunValues&, double v) { f.played[1] = v; }},
      {playback::transfer_slew, 62.99, 63.01, [](RunValues& f, RunValues&, double v) { f.played_slews[1] = v; }},
      {playback::driver, 41.99, 42.01, [](RunValues&, RunValues& p, double v) { p.driver = v; }},
      {playback::driver, 21.99, 22.01, [](RunValues&, RunValues& p, double v) { p.driver_slew = v; }},
      {playback::model_arrival, 104.99, 105.01, [](RunValues&, RunValues& p, double v) { p.played[1] = v; }},
      {playback::model_slew, 62.99, 63.01, [](RunValues&, RunValues& p, double v) { p.played_slews[1] = v; }},
  };
  for (const auto& c : cases) {
    for (const bool past : {false, true}) {
      RunValues full, pi;
      c.set(full, pi, past ? c.past : c.inside);
      const auto f = judge(full, pi);
      const auto& w = f.worst[c.figure];
      EXPECT_EQ(f.misses(), past) << playback::kFigureNames[c.figure];
      EXPECT_EQ(w.ratio > 1, past) << playback::kFigureNames[c.figure] << " " << w.ratio;
      EXPECT_EQ(f.worst_figure(), c.figure);
      EXPECT_NE(w.where.find("unbal_06_n1 "), std::string::npos);
      EXPECT_NE(w.where.find(c.figure == playback::driver ? "driver pin" : " s1 "), std::string::npos) << w.where;
    }
  }
}

// The worst of unequal misses is the larger in either order, over sinks and over trees; of equal ones the first.
TEST(PlaybackFigures, WorstIsTheLargerInEitherOrder) {
  for (const bool second_larger : {true, false}) {
    RunValues full, pi;
    // Bounds of 2.5 ps at 50 ps and 5 ps at 100 ps
    pi.played[0] = 50 + (second_larger ? 1.0 : 2.25);
    pi.played[1] = 100 + (second_larger ? 4.0 : 2.0);
    const auto f = judge(full, pi);
    const auto& w = f.worst[playback::model_arrival];
    if (second_larger) {
      EXPECT_NEAR(w.ratio, 0.8, 1e-12);
      EXPECT_EQ(w.where, "unbal_06_n1 s1 rise");
    } else {
      EXPECT_NEAR(w.ratio, 0.9, 1e-12);
      EXPECT_EQ(w.where, "unbal_06_n1 s2 rise");
    }
    EXPECT_DOUBLE_EQ(w.tree_ps, second_larger ? 100 : 50);
  }

  // Over trees
  RunValues full, small, large;
  small.played[0] = 50.6;
  large.played[0] = 51.2;
  auto a = judge(full, small), b = judge(full, large);
  a.tree = "tree_a";
  b.tree = "tree_b";
  for (const auto& order : {std::vector<playback::TreeFigures>{a, b}, std::vector<playback::TreeFigures>{b, a}}) {
    const auto t = playback::totals(order);
    EXPECT_NEAR(t.worst[playback::model_arrival].ratio, 0.48, 1e-12);
    EXPECT_DOUBLE_EQ(t.worst[playback::model_arrival].model_ps, 51.2);
    EXPECT_EQ(t.sinks_judged, 8u);
    EXPECT_TRUE(t.left_out.empty());
  }

  // Equal ratios keep the first
  playback::Worst w;
  w.take(51, 50, "first");
  w.take(49, 50, "second");
  EXPECT_EQ(w.where, "first");
}

// A tree that misses is left out: the figures cover the rest and sinks_judged falls short by its sink edges.
TEST(PlaybackFigures, ATreeThatMissesIsLeftOut) {
  RunValues full, kept, missed;
  kept.played[1] = 103;
  missed.played[1] = 106;
  auto a = judge(full, kept), b = judge(full, missed);
  a.tree = "kept";
  b.tree = "missed";
  for (const auto& order : {std::vector<playback::TreeFigures>{a, b}, std::vector<playback::TreeFigures>{b, a}}) {
    const auto t = playback::totals(order);
    EXPECT_NEAR(t.worst[playback::model_arrival].ratio, 0.6, 1e-12);
    EXPECT_EQ(t.sinks_judged, 4u);
    ASSERT_EQ(t.left_out.size(), 1u);
    EXPECT_EQ(t.left_out[0], "missed");
  }
  const auto none = playback::totals({b});
  EXPECT_FALSE(none.worst[playback::model_arrival].found());
  EXPECT_EQ(none.sinks_judged, 0u);
}

// One point as a hand calculation: driver pin 41.3 ps, sink 63.9 ps, the transfer part's port 64.6 ps in run 1 and 66.0 ps in
// run 2. The transfer part's delay is 23.3 ps against the tree's 22.6 ps, so 0.7 ps over max(1.13, 2) ps = 0.35.
// The whole model's arrival misses by 2.1 ps over max(3.195, 2) ps = 0.657277.
TEST(PlaybackFigures, OnePointByHand) {
  RunValues full, pi;
  full.driver = pi.driver = 41.3;
  full.sinks = {45, 63.9};
  full.played = {45, 64.6};
  pi.played = {45, 66.0};
  const auto f = judge(full, pi);
  EXPECT_NEAR(f.worst[playback::transfer_delay].ratio, 0.35, 1e-9);
  EXPECT_NEAR(f.worst[playback::model_arrival].ratio, 2.1 / 3.195, 1e-9);
  EXPECT_NEAR(f.worst[playback::transfer_delay].model_ps, 23.3, 1e-9);
  EXPECT_NEAR(f.worst[playback::transfer_delay].tree_ps, 22.6, 1e-9);
}

// Runs of different edges or sink counts are refused, and so is a run with no port of a sink.
TEST(PlaybackFigures, RefusesRunsThatDoNotPair) {
  RunValues full, pi;
  auto a = result(full, false), b = result(pi, true);
  b.events[0].edge = "fall";
  EXPECT_THROW(playback::judge_tree(two_sinks(), a, b), RunError);
  b = result(pi, true);
  b.events[1].played_ps.pop_back();
  EXPECT_THROW(playback::judge_tree(two_sinks(), a, b), RunError);
  a.events[0].sink_slew_ps.clear();
  EXPECT_THROW(playback::judge_tree(two_sinks(), a, result(pi, true)), RunError);
}

// The largest change between two runs of a tree, over the driver pin and every sink, in either order.
TEST(PlaybackFigures, SinkChangeNamesTheLargest) {
  for (const bool second_larger : {true, false}) {
    RunValues reference, candidate;
    candidate.sinks[0] += second_larger ? 0.004 : 0.02;
    candidate.sinks[1] += second_larger ? 0.02 : 0.004;
    const auto c = playback::sink_change(two_sinks(), result(reference, false), result(candidate, false));
    EXPECT_NEAR(c.largest_ps, 0.02, 1e-9);
    EXPECT_EQ(c.where, std::string("unbal_06_n1 ") + (second_larger ? "s1" : "s2") + " rise (arrival)");
  }
  RunValues reference, candidate;
  candidate.driver_slew += 0.5;
  EXPECT_EQ(playback::sink_change(two_sinks(), result(reference, false), result(candidate, false)).where,
            "unbal_06_n1 driver pin rise (slew)");
}

// A run folder is read from its figures.csv; a missing folder, one without figures and a garbled file are refused.
TEST(PlaybackFigures, RefusesAMissingOrGarbledRunFolder) {
  test::ScratchDir dir("playback-folder");
  const std::string folder = dir.path + "/unbal_06_n1/full";
  EXPECT_THROW(playback::read_run_folder(folder), InputError);
  fs::create_directories(folder);
  EXPECT_THROW(playback::read_run_folder(folder), InputError);
  write_result_csv(folder + "/figures.csv", {"figure", "value"}, {{"delay_1", "4.1e-11"}, {"points", "900"}});
  const auto figures = playback::read_run_folder(folder);
  EXPECT_DOUBLE_EQ(figures.at("delay_1"), 4.1e-11);
  std::string text = test::slurp(folder + "/figures.csv");
  text.replace(text.find("4.1e-11"), 7, "4.2e-11");
  std::ofstream(folder + "/figures.csv") << text;
  EXPECT_THROW(playback::read_run_folder(folder), std::exception);
  std::ofstream(folder + "/figures.csv") << "figure,value\ndelay_1,4.1e-11\n";
  EXPECT_THROW(playback::read_run_folder(folder), std::exception);
}

// A transfer part's ports are read in order; a file without one has none.
TEST(PlaybackFigures, ReadsTheTransferPartsPorts) {
  const auto& tree = two_sinks();
  const std::string text = wire::wire_file(tree, wire::pi_model(tree), wire::fit_tree(tree), "written by a test");
  EXPECT_EQ(wire::transfer_ports(text, tree.name, "t.sp"), (std::vector<std::string>{"s2", "s1"}));
  EXPECT_TRUE(wire::transfer_ports(".subckt unbal_06_n1_pi in\n.ends\n", tree.name, "t.sp").empty());
  EXPECT_THROW(wire::transfer_ports(".subckt unbal_06_n1_transfer s2 s1\n", tree.name, "t.sp"), InputError);
}

namespace {

// The kit's prepared DFFHQNx2, its models and thresholds, in a scratch folder
struct Kit {
  std::string netlist, models, init;
  chr::Thresholds th;
};

Kit kit(const std::string& folder) {
  const auto cat = test::catalogue();
  Kit k;
  const std::string source = chr::expand_env(cat.netlist, "test");
  k.netlist = folder + "/DFFHQNx2_ASAP7_75t_R.sp";
  std::ofstream(k.netlist) << chr::prepare_cell(test::slurp(source), source, "DFFHQNx2_ASAP7_75t_R");
  k.models = chr::expand_env("$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm", "test");
  k.init = chr::spiceinit();
  k.th.vdd = 0.7;
  k.th.temp = 25;
  return k;
}

}  // namespace

// Run 1 of DFFHQNx2 CLK-QN at 80 ps on unbal_06_n1, with and without the transfer part: the driver pin's and both
// sinks' arrivals and slews agree within 0.01 ps at both edges, because the transfer part only senses the pin. With
// the deliberate test patch, whose transfer part loads the pin through a resistor, they move past that bound.
TEST(PlaybackSim, TheTransferPartLoadsNothing) {
  constexpr double kEqualPs = 0.01;
  test::ScratchDir dir("playback-equal");
  const Kit k = kit(dir.path);
  const auto cat = test::catalogue();
  const auto& cell = cat.cell("DFFHQNx2_ASAP7_75t_R");
  const auto& tree = two_sinks();
  const auto lib = liberty::read_library_file(test::source_dir() + "/liberty/tt/DFFHQNx2_ASAP7_75t_R.lib");
  const auto timing = liberty::find_timing(lib, cell.name, "QN", "CLK");
  double td_max = 0;
  for (const auto& d : rc::elmore(tree)) td_max = std::max(td_max, d.td_ps);
  const auto run = study::plan_tree_run(cell, cell.arcs[0], cell.arcs[0].side_states[0], k.th, timing, 92.16, 80, tree, td_max);

  // Write the model and its patched copy
  const std::string model = dir.path + "/unbal_06_n1.sp";
  std::ofstream(model) << wire::wire_file(tree, wire::pi_model(tree), wire::fit_tree(tree), "written by a test");
  fs::create_directories(dir.path + "/patched");
  fs::copy_file(model, dir.path + "/patched/unbal_06_n1.sp");
  const std::string patch = "cd '" + dir.path + "/patched' && patch -p1 -s < '" + test::cases("playback/transfer_loads.patch") + "'";
  ASSERT_EQ(std::system(patch.c_str()), 0) << "the test patch no longer applies to the model that tla wire writes";

  // Run the three decks
  const std::string deck_template = spice::read_template(test::source_dir() + "/decks/audit_tree.sp");
  std::vector<spice::RunSpec> specs;
  std::map<std::string, study::DeckLoad> loads;
  for (const auto& [id, wire_file] : std::vector<std::pair<std::string, std::string>>{
           {"without", ""}, {"with", model}, {"patched", dir.path + "/patched/unbal_06_n1.sp"}}) {
    study::DeckLoad load;
    load.wire_file = wire_file;
    load.slews = true;
    spice::RunSpec spec;
    spec.id = id;
    spec.deck = study::tree_deck(deck_template, run.plan, cell, k.th, k.models, k.netlist, run.pacing, tree, load);
    spec.spiceinit = k.init;
    spec.figures = study::tree_figures(tree, load);
    spec.tstop_ps = run.plan.tstop_ps;
    specs.push_back(spec);
    loads[id] = load;
  }
  spice::RunLimits limits;
  limits.workers = 2;
  limits.max_points = 40000;
  const auto figures = spice::run_all(dir.path + "/runs", specs, limits, "playback equality");
  std::map<std::string, study::TreeResult> r;
  for (const auto& spec : specs) r[spec.id] = study::tree_result(figures.at(spec.id), run.plan, k.th, tree, loads.at(spec.id));

  // Hold the tree equal, then the patch past the bound
  const auto equal = playback::sink_change(tree, r.at("without"), r.at("with"));
  std::cout << "with the transfer part: largest change " << equal.largest_ps << " ps at " << equal.where << "\n";
  EXPECT_LE(equal.largest_ps, kEqualPs) << equal.where;
  const auto loaded = playback::sink_change(tree, r.at("without"), r.at("patched"));
  std::cout << "with the patched transfer part: largest change " << loaded.largest_ps << " ps at " << loaded.where << "\n";
  EXPECT_GT(loaded.largest_ps, kEqualPs) << loaded.where;
  EXPECT_EQ(r.at("with").events[0].played_ps.size(), 2u);
  EXPECT_TRUE(r.at("without").events[0].played_ps.empty());
}

// tla playback on one tree: both runs, the figures printed as name = number with each worst's place, sinks.csv and
// trees.csv, and transfer_delay_ratio_max as recomputed from run 1's own figures. A model whose first sink's pole is
// doubled misses: the tree is left out, its model is moved aside, the command exits 1 and judges no sink. The
// written model, put back, is judged again and moved back.
TEST(PlaybackCmd, PlaysBackATreeAndLeavesOutAModelThatMisses) {
  test::ScratchDir dir("playback-cmd");
  const std::string src = test::source_dir();
  ASSERT_EQ(test::run_tla(dir.path, "intake --catalogue '" + src + "/cells/asap7_seq.json' --out cells --check-deck '" + src +
                                  "/decks/intake_check.sp'")
                .exit_code,
            0);
  ASSERT_EQ(test::run_tla(dir.path, "wire --cases '" + src + "/tests/cases/rc' --out wire").exit_code, 0);
  const std::string command = "playback --catalogue '" + src + "/cells/asap7_seq.json' --cells cells --libs '" + src + "/liberty' --cases '" +
                              src + "/tests/cases/rc' --deck '" + src + "/decks/audit_tree.sp' --wire wire --out out --workers 2 --tree unbal_06_n1";

  // Play back the written model
  auto r = test::run_tla(dir.path, command);
  ASSERT_EQ(r.exit_code, 0);
  EXPECT_TRUE(test::has(r.output, "sinks_judged = 4\n"));
  EXPECT_TRUE(test::has(r.output, "trees_left_out = 0\n"));
  std::map<std::string, double> printed;
  const std::regex line(R"((\w+_ratio_max) = (\S+))");
  for (std::sregex_iterator it(r.output.begin(), r.output.end(), line), end; it != end; ++it) printed[(*it)[1]] = std::stod((*it)[2]);
  ASSERT_EQ(printed.size(), 5u);
  for (int k = 0; k < playback::kFigures; ++k) {
    EXPECT_LE(printed.at(playback::kFigureNames[k]), 1);
    const std::string word = std::string(playback::kFigureNames[k]).substr(0, std::string(playback::kFigureNames[k]).find("_ratio_max"));
    EXPECT_TRUE(test::has(r.output, "worst " + word + ": ratio ")) << word;
  }
  EXPECT_TRUE(fs::exists(dir.path + "/out/tt/unbal_06_n1/full/figures.csv"));
  EXPECT_TRUE(fs::exists(dir.path + "/out/tt/unbal_06_n1/pi/figures.csv"));
  EXPECT_EQ(read_result_csv(dir.path + "/out/tt/sinks.csv").rows.size(), 4u);
  const auto trees = read_result_csv(dir.path + "/out/tt/trees.csv");
  ASSERT_EQ(trees.rows.size(), 1u);
  EXPECT_EQ(trees.cell(0, "verdict"), "kept");

  // Recompute one figure from the run's own measures
  const auto f = spice::read_figures(dir.path + "/out/tt/unbal_06_n1/full");
  double worst = 0;
  for (const char* event : {"1", "2"})
    for (const char* sink : {"s1", "s2"}) {
      const double driver = f.at(std::string("delay_") + event) * 1e12;
      const double tree = f.at(std::string("delay_") + event + "_" + sink) * 1e12 - driver;
      const double model = f.at(std::string("played_delay_") + event + "_" + sink) * 1e12 - driver;
      worst = std::max(worst, std::abs(model - tree) / std::max(0.05 * std::abs(tree), 2.0));
    }
  EXPECT_NEAR(printed.at("transfer_delay_ratio_max"), worst, 1e-9 + 1e-6 * worst);

  // Leave out a model that misses
  const std::string written = dir.path + "/wire/unbal_06_n1.sp";
  const std::string good = test::slurp(written);
  std::string bad = good;
  const std::string stage = "Ra_2 m__2a m__2b 25103.3336917";
  ASSERT_NE(bad.find(stage), std::string::npos);
  bad.replace(bad.find(stage), stage.size(), "Ra_2 m__2a m__2b 50206.6673834");
  std::ofstream(written) << bad;
  r = test::run_tla(dir.path, command);
  EXPECT_EQ(r.exit_code, 1);
  EXPECT_TRUE(test::has(r.output, "left out unbal_06_n1: ")) << r.output;
  EXPECT_TRUE(test::has(r.output, "sinks_judged = 0\n"));
  EXPECT_TRUE(test::has(r.output, "trees_left_out = 1\n"));
  EXPECT_FALSE(fs::exists(written));
  EXPECT_TRUE(fs::exists(written + ".left_out"));
  EXPECT_EQ(read_result_csv(dir.path + "/out/tt/trees.csv").cell(0, "verdict"), "left_out");

  // The study takes no P4 from it
  EXPECT_EQ(wire::model_state(dir.path + "/wire", "unbal_06_n1"), wire::ModelState::left_out);

  // Put the written model back
  std::ofstream(written + ".left_out") << good;
  r = test::run_tla(dir.path, command);
  EXPECT_EQ(r.exit_code, 0);
  EXPECT_TRUE(fs::exists(written));
  EXPECT_FALSE(fs::exists(written + ".left_out"));

  // tla wire clears a model left out
  std::ofstream(dir.path + "/wire/chain_03.sp.left_out") << good;
  ASSERT_EQ(test::run_tla(dir.path, "wire --cases '" + src + "/tests/cases/rc' --out wire").exit_code, 0);
  EXPECT_FALSE(fs::exists(dir.path + "/wire/chain_03.sp.left_out"));
  EXPECT_EQ(wire::model_state(dir.path + "/wire", "chain_03"), wire::ModelState::written);

  // Refuse a missing model
  fs::remove(written);
  r = test::run_tla(dir.path, command);
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_TRUE(test::has(r.output, "no wire model of unbal_06_n1 (run tla wire)"));
}
