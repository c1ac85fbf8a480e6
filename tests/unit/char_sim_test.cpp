// Characterisation decks in ngspice
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "char/arcs.hpp"
#include "char/catalogue.hpp"
#include "char/delay.hpp"
#include "char/kit.hpp"
#include "spice/runner.hpp"
#include "spice/deck.hpp"
#include "spice/run.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

using namespace tla;

namespace {

class CharSim : public ::testing::Test {
 protected:
  void SetUp() override {
    dir_ = test::temp_dir("charsim");
    cat_ = chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json");
    models_ = chr::expand_env("$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm", "test");
    init_ = "osdi " + chr::expand_env("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi", "test") + "\nset num_threads=1\n";
    th_.vdd = 0.7;
    th_.temp = 25;
  }
  void TearDown() override { std::filesystem::remove_all(dir_); }

  const chr::Cell& dff() const { return cat_.cell("DFFHQNx2_ASAP7_75t_R"); }

  // The cell's prepared netlist, written once into the test's folder.
  std::string netlist(const std::string& cell) {
    const std::string path = dir_ + "/" + cell + ".sp";
    if (!std::filesystem::exists(path)) {
      const std::string kit = chr::expand_env(cat_.netlist, "test");
      std::ofstream(path) << chr::prepare_cell(read_text_file(kit), kit, cell);
    }
    return path;
  }

  spice::RunSpec spec_of(const chr::ArcPlan& plan) {
    const auto& cell = cat_.cell(plan.cell);
    spice::RunSpec spec;
    spec.id = plan.cell + "_" + plan.arc + "_" + plan.side_state + "_" + std::to_string(static_cast<int>(plan.slew_ps)) + "_" +
              std::to_string(static_cast<int>(plan.load_ff));
    spec.deck = chr::arc_deck(spice::read_template(test::source_dir() + "/decks/arc_delay.sp"), plan, cell, th_, models_,
                              netlist(plan.cell), 2);
    spec.spiceinit = init_;
    spec.figures = {"delay_1", "transition_1", "before_1", "after_1", "delay_2", "transition_2", "before_2", "after_2"};
    spec.tstop_ps = plan.tstop_ps;
    return spec;
  }

  chr::ArcPlan plan(const std::string& cell, size_t arc, size_t side, double slew, double load) const {
    const auto& c = cat_.cell(cell);
    return chr::plan_arc(c, c.arcs.at(arc), c.arcs.at(arc).side_states.at(side), th_, slew, load);
  }

  spice::RunSpec arc_spec(double slew, double load, chr::ArcPlan& p) {
    p = plan("DFFHQNx2_ASAP7_75t_R", 0, 0, slew, load);
    return spec_of(p);
  }

  // Runs a second deck of tests/cases/char in plain batch mode and reads its second_* .meas lines.
  std::map<std::string, double> second_deck(const std::string& name, const std::string& cell) {
    const std::string second_dir = dir_ + "/second_" + name;
    std::filesystem::create_directories(second_dir);
    std::ofstream(second_dir + "/deck.sp") << spice::fill(spice::read_template(test::source_dir() + "/tests/cases/char/" + name + ".sp"),
                                                          {{"models", models_}, {"netlist", netlist(cell)}}, name + ".sp");
    std::ofstream(second_dir + "/.spiceinit") << init_;
    const auto run = spice::run_ngspice(second_dir, "deck.sp", "ngspice.log");
    EXPECT_EQ(run.exit_code, 0);
    std::map<std::string, double> s;
    const std::regex line(R"(^(second_\w+)\s+=\s+(\S+))");
    std::istringstream log(read_text_file(run.log_path));
    for (std::string l; std::getline(log, l);) {
      std::smatch m;
      if (std::regex_search(l, m, line)) s[m[1]] = std::stod(m[2]);
    }
    return s;
  }

  std::string dir_, models_, init_;
  chr::Catalogue cat_;
  chr::Thresholds th_;
};

}  // namespace

// A plain 1 fF capacitor in the cell's place: charge over swing must give 1 fF on both edges.
TEST_F(CharSim, PinCapacitanceOfAOneFemtofaradFixture) {
  const auto plan = chr::plan_pin_cap(dff(), "D", th_, 20);
  spice::RunSpec spec;
  spec.id = "fixture";
  spec.deck = chr::pin_cap_deck(spice::read_template(test::source_dir() + "/decks/pin_cap.sp"), plan, th_, models_,
                                netlist("DFFHQNx2_ASAP7_75t_R"), "Cfixture D 0 1f", 2);
  spec.spiceinit = init_;
  spec.figures = {"charge_rise", "charge_fall"};
  spec.tstop_ps = plan.tstop_ps;
  const auto f = spice::run_all(dir_ + "/runs", {spec}, {}, "fixture").at("fixture");
  const auto c = chr::pin_cap_of("D", f.at("charge_rise"), f.at("charge_fall"), 0.7);
  EXPECT_NEAR(c.rise_ff, 1.0, 1e-3);
  EXPECT_NEAR(c.fall_ff, 1.0, 1e-3);
}

// The product's deck and a second deck with its own .meas lines agree at 80 ps and 11.52 fF; rise and fall lie
// 5 ps apart there, so a swapped edge cannot pass.
TEST_F(CharSim, DelayAtOnePointAgainstASecondDeck) {
  chr::ArcPlan plan;
  const auto spec = arc_spec(80, 11.52, plan);
  const auto r = chr::arc_result(spice::run_all(dir_ + "/runs", {spec}, {}, "arc").at(spec.id), plan, th_);

  const auto s = second_deck("dffhqnx2_second", "DFFHQNx2_ASAP7_75t_R");
  ASSERT_EQ(s.size(), 4u) << "a .meas of the second deck failed";
  std::cout << "arc deck: rise " << r.delay_ps[0] << " ps, fall " << r.delay_ps[1] << " ps; second deck: rise "
            << s.at("second_rise_delay") * 1e12 << " ps, fall " << s.at("second_fall_delay") * 1e12 << " ps\n";
  EXPECT_EQ(plan.events[0].edge, "rise");
  EXPECT_NEAR(r.delay_ps[0], s.at("second_rise_delay") * 1e12, 0.5);
  EXPECT_NEAR(r.delay_ps[1], s.at("second_fall_delay") * 1e12, 0.5);
  EXPECT_NEAR(r.transition_ps[0], s.at("second_rise_slew") * 1e12, 0.5);
  EXPECT_NEAR(r.transition_ps[1], s.at("second_fall_slew") * 1e12, 0.5);
  EXPECT_GT(std::abs(r.delay_ps[0] - r.delay_ps[1]), 2.0);
}

// D->Q of the high latch at one point against a second deck that opens the latch and leaves it open; rise and
// fall differ there by more than the 0.5 ps allowed, so a swapped edge cannot pass.
TEST_F(CharSim, LatchDataDelayAtOnePointAgainstASecondDeck) {
  const auto p = plan("DHLx2_ASAP7_75t_R", 1, 0, 80, 11.52);
  ASSERT_EQ(p.arc, "D-Q");
  const auto spec = spec_of(p);
  const auto r = chr::arc_result(spice::run_all(dir_ + "/runs", {spec}, {}, "arc").at(spec.id), p, th_);
  const auto s = second_deck("dhlx2_d_q_second", "DHLx2_ASAP7_75t_R");
  ASSERT_EQ(s.size(), 4u) << "a .meas of the second deck failed";
  std::cout << "arc deck: rise " << r.delay_ps[0] << " ps, fall " << r.delay_ps[1] << " ps; second deck: rise "
            << s.at("second_rise_delay") * 1e12 << " ps, fall " << s.at("second_fall_delay") * 1e12 << " ps\n";
  EXPECT_NEAR(r.delay_ps[0], s.at("second_rise_delay") * 1e12, 0.5);
  EXPECT_NEAR(r.delay_ps[1], s.at("second_fall_delay") * 1e12, 0.5);
  EXPECT_NEAR(r.transition_ps[0], s.at("second_rise_slew") * 1e12, 0.5);
  EXPECT_NEAR(r.transition_ps[1], s.at("second_fall_slew") * 1e12, 0.5);
  EXPECT_GT(std::abs(r.delay_ps[0] - r.delay_ps[1]), 1.0);
}

// A D->Q deck whose clock never opens the latch: D moves, Q stays, and the run must fail rather than give a delay.
TEST_F(CharSim, ALatchThatNeverOpensFails) {
  auto p = plan("DHLx2_ASAP7_75t_R", 1, 0, 20, 2.88);
  p.inputs.at("CLK").points = {{0, 0}};
  const auto spec = spec_of(p);
  try {
    const auto f = spice::run_all(dir_ + "/runs", {spec}, {}, "closed").at(spec.id);
    chr::arc_result(f, p, th_);
    FAIL() << "a closed latch gave a delay";
  } catch (const RunError& e) {
    std::cout << "refused: " << e.what() << "\n";
    EXPECT_NE(std::string(e.what()).find("delay_1"), std::string::npos);
  }
}

// The latches' and the clock gate's decks at the grid's two extreme corners, in every side state, stay under a
// fixed count of time points (the flip-flops' are held by CharSimCells below).
TEST_F(CharSim, LatchAndClockGateCornerDecksStayUnderTheTimePointCount) {
  constexpr long kPoints = 5000;
  const std::vector<std::string> cells = {"DHLx2_ASAP7_75t_R", "DLLx1_ASAP7_75t_R", "ICGx3_ASAP7_75t_R"};
  const auto header = chr::read_shipped_header(
      chr::expand_env("$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib", "test"), cells);
  std::vector<spice::RunSpec> specs;
  for (const auto& name : cells) {
    const auto& cell = cat_.cell(name);
    for (size_t arc = 0; arc < cell.arcs.size(); ++arc) {
      const double max_cap = header.max_capacitance.at(name).at(cell.arcs[arc].pin);
      for (size_t side = 0; side < cell.arcs[arc].side_states.size(); ++side) {
        specs.push_back(spec_of(plan(name, arc, side, 5, max_cap / 64)));
        specs.push_back(spec_of(plan(name, arc, side, 320, max_cap)));
      }
    }
  }
  ASSERT_EQ(specs.size(), 14u);
  spice::RunLimits limits;
  limits.max_points = kPoints;
  limits.workers = 2;
  const auto f = spice::run_all(dir_ + "/runs", specs, limits, "corners");
  for (const auto& spec : specs) {
    std::cout << spec.id << ": " << f.at(spec.id).at("points") << " time points\n";
    EXPECT_LE(f.at(spec.id).at("points"), kPoints);
  }
}

// Every characterised flip-flop's decks at the grid's two extreme corners, in every side state, stay under a
// fixed count of time points.
TEST(CharSimCells, FlipFlopCornerDecksStayUnderTheTimePointCount) {
  constexpr long kPoints = 5000;
  const std::string dir = test::temp_dir("charsim-cells");
  const auto cat = chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json");
  const std::string kit = chr::expand_env(cat.netlist, "test");
  const std::string kit_text = read_text_file(kit);
  const std::string models = chr::expand_env("$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm", "test");
  const std::string init = "osdi " + chr::expand_env("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi", "test") + "\nset num_threads=1\n";
  const auto header = chr::read_shipped_header(
      chr::expand_env("$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib", "test"), {});
  const auto th = chr::thresholds_of(header);
  const std::string deck = spice::read_template(test::source_dir() + "/decks/arc_delay.sp");
  std::vector<spice::RunSpec> specs;
  for (const auto& cell : cat.cells) {
    if (!cell.characterised || cell.group != "ff") continue;
    const std::string netlist = dir + "/" + cell.name + ".sp";
    std::ofstream(netlist) << chr::prepare_cell(kit_text, kit, cell.name);
    const auto max_cap = chr::read_shipped_header(
        chr::expand_env("$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib", "test"), {cell.name})
                             .max_capacitance.at(cell.name).at(cell.arcs[0].pin);
    for (const auto& side : cell.arcs[0].side_states)
      for (const auto& [slew, load] : std::vector<std::pair<double, double>>{{5, max_cap / 64}, {320, max_cap}}) {
        const auto plan = chr::plan_arc(cell, cell.arcs[0], side, th, slew, load);
        spice::RunSpec spec;
        spec.id = cell.name + "_" + side.name + "_" + std::to_string(static_cast<int>(slew));
        spec.deck = chr::arc_deck(deck, plan, cell, th, models, netlist, 2);
        spec.spiceinit = init;
        spec.figures = {"delay_1", "delay_2"};
        spec.tstop_ps = plan.tstop_ps;
        specs.push_back(spec);
      }
  }
  ASSERT_GE(specs.size(), 4u);
  spice::RunLimits limits;
  limits.max_points = kPoints;
  const auto f = spice::run_all(dir + "/runs", specs, limits, "corners");
  for (const auto& spec : specs) {
    std::cout << spec.id << ": " << f.at(spec.id).at("points") << " time points\n";
    EXPECT_LE(f.at(spec.id).at("points"), kPoints);
  }
  std::filesystem::remove_all(dir);
}
