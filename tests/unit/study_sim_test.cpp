// The study against the tools
#include <gtest/gtest.h>
#include <sys/wait.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "study/findings.hpp"
#include "study/predict.hpp"
#include "study/sta_views.hpp"
#include "study/tree_sim.hpp"
#include "char/arcs.hpp"
#include "char/catalogue.hpp"
#include "char/kit.hpp"
#include "spice/runner.hpp"
#include "liberty/reader.hpp"
#include "rc/elmore.hpp"
#include "rc/spef.hpp"
#include "scratch_dir.hpp"
#include "spice/deck.hpp"
#include "spice/run.hpp"
#include "test_util.hpp"

using namespace tla;
namespace fs = std::filesystem;

namespace {

// The views of one tree for one cell, written into folder, and the session that reads them.
study::StaSession session(const std::string& folder, const chr::Cell& cell, const rc::Tree& tree, const std::string& calculator,
                          double slew, size_t arc_index = 0) {
  const auto& arc = cell.arcs.at(arc_index);
  study::StaSession s;
  s.liberty = test::source_dir() + "/liberty/tt/" + cell.name + ".lib";
  s.verilog = folder + "/" + tree.name + ".v";
  s.spef = folder + "/" + tree.name + ".spef";
  std::ofstream(s.verilog) << study::cell_verilog(tree, cell, arc.pin);
  std::ofstream(s.spef) << study::cell_spef(tree, arc.pin);
  s.top = tree.name;
  s.calculator = calculator;
  s.clock = study::clock_pin(cell, arc);
  s.related = arc.related_pin;
  s.driver = study::sta_driver(arc.pin);
  s.slew_ps = slew;
  s.data = study::launch(cell, arc, true);
  for (int k : tree.sinks()) {
    s.sinks.push_back(tree.nodes[k].name);
    s.pin_loads_ff.push_back(tree.nodes[k].c_pin_ff);
  }
  return s;
}

std::string script() { return test::source_dir() + "/sta/audit_tree.tcl"; }

}  // namespace

// OpenSTA's lumped_cap calculator on the same library looks the table up at C_total, as P1's driver part does:
// DFFHQNx2 driving unbal_17_s3 (57.81 fF, between index_2 points) at 10 and 80 ps, both edges. OpenSTA works in
// single precision (1e-5 ps at 184 ps), so the two agree to 1e-4 ps.
TEST(AuditSim, LumpedCapAgreesWithP1) {
  test::ScratchDir dir("lumped");
  const auto cat = chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json");
  const auto& cell = cat.cell("DFFHQNx2_ASAP7_75t_R");
  const auto lib = liberty::read_library_file(test::source_dir() + "/liberty/tt/DFFHQNx2_ASAP7_75t_R.lib");
  const auto& timing = liberty::find_timing(lib, cell.name, "QN", "CLK");
  const auto tree = test::committed("unbal_17_s3");
  for (double slew : {10.0, 80.0}) {
    const auto s = session(dir.path, cell, tree, "lumped_cap", slew);
    const std::string log = "lumped_" + std::to_string(static_cast<int>(slew)) + ".log";
    const auto report = study::read_sta_log(study::run_sta_session(s, script(), dir.path, log), log, {s.driver});
    for (const char* edge : {"rise", "fall"}) {
      const double sta = report.arrivals.at(s.driver).at(edge, '^', log);
      const double p1 = study::predict_p1(timing, edge, slew, tree.c_total_ff(), 0).driver_ps;
      std::cout << slew << " ps " << edge << ": OpenSTA lumped_cap " << sta << " ps, P1's driver part " << p1 << " ps\n";
      EXPECT_NEAR(sta, p1, 1e-4);
    }
  }
}

// A latch's D to Q arc, launched 1000 ps after the opening edge (rising for DHLx2, falling for DLLx1): OpenSTA's
// lumped_cap arrival at Q is the D to Q table at C_total, not the opening edge's CLK to Q. The arrival reads about
// 6270 ps for DLLx1, where OpenSTA's single precision steps by 0.0005 ps.
TEST(AuditSim, LatchDataArcIsTimedThroughD) {
  test::ScratchDir dir("latch");
  const auto cat = chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json");
  const auto tree = test::committed("unbal_17_s3");
  for (const char* name : {"DHLx2_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"}) {
    const auto& cell = cat.cell(name);
    const auto lib = liberty::read_library_file(test::source_dir() + "/liberty/tt/" + std::string(name) + ".lib");
    const size_t d_q = cell.arcs.at(1).related_pin == "D" ? 1 : 0;
    ASSERT_EQ(cell.arcs.at(d_q).key(), "D-Q");
    const auto& timing = liberty::find_timing(lib, name, "Q", "D");
    const auto& clock_timing = liberty::find_timing(lib, name, "Q", "CLK");
    const auto s = session(dir.path, cell, tree, "lumped_cap", 80, d_q);
    const std::string log = std::string(name) + ".log";
    const auto report = study::read_sta_log(study::run_sta_session(s, script(), dir.path, log), log, {s.driver});
    for (const char* edge : {"rise", "fall"}) {
      const double sta = report.arrivals.at(s.driver).at(edge, s.data.clock_edge, log) - s.data.delay_ps;
      const double p1 = study::predict_p1(timing, edge, 80, tree.c_total_ff(), 0).driver_ps;
      std::cout << name << " " << edge << ": OpenSTA " << sta << " ps, D to Q table " << p1 << " ps, CLK to Q table "
                << study::predict_p1(clock_timing, edge, 80, tree.c_total_ff(), 0).driver_ps << " ps\n";
      EXPECT_NEAR(sta, p1, 1e-3);
    }
  }
}

// Every committed tree, rewritten for DFFHQNx2 (QN, rising clock) and DFFLQx4 (Q, falling clock), read by OpenSTA
// with no warning, its wire capacitance and its total load (wire and set_load -pin_load) the tree's, and every
// sink with an arrival on both edges.
TEST(AuditSim, EveryTreeReadWithNoWarningAndItsWholeLoad) {
  test::ScratchDir dir("sta-trees");
  const auto cat = chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json");
  int sessions = 0;
  for (const char* name : {"DFFHQNx2_ASAP7_75t_R", "DFFLQx4_ASAP7_75t_R"}) {
    const auto& cell = cat.cell(name);
    const char clock_edge = cell.arcs[0].timing_type == "falling_edge" ? 'v' : '^';
    for (const auto& tree_name : test::committed_trees()) {
      const auto tree = test::committed(tree_name);
      const std::string folder = dir.path + "/" + name;
      fs::create_directories(folder);
      const auto s = session(folder, cell, tree, "dmp_ceff_elmore", 10);
      std::vector<std::string> pins = {s.driver};
      pins.insert(pins.end(), s.sinks.begin(), s.sinks.end());
      const std::string log = tree_name + ".log";
      const auto report = study::read_sta_log(study::run_sta_session(s, script(), folder, log), log, pins);
      EXPECT_NO_THROW(study::check_sta_load(report, tree, tree_name));
      EXPECT_NEAR(report.total_ff, tree.c_total_ff(), 1e-6 * tree.c_total_ff()) << tree_name;
      for (const auto& p : pins)
        for (const char* edge : {"rise", "fall"}) EXPECT_GT(report.arrivals.at(p).at(edge, clock_edge, log), 0) << tree_name << " " << p;
      ++sessions;
    }
  }
  EXPECT_GE(sessions, 80);
}

// DFFHQNx2 driving unbal_17_s3 at 80 ps: the study's deck (paced, with the first edge held back) against
// tests/cases/study/dffhqnx2_unbal_17_s3_second.sp, which has another timeline, no pacing and a 0.5 ps largest
// step throughout, and reads the committed unbal_17_s3.sp.
TEST(AuditSim, TreeRunAtOnePointAgainstASecondDeck) {
  test::ScratchDir dir("tree-second");
  const auto cat = chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json");
  const auto& cell = cat.cell("DFFHQNx2_ASAP7_75t_R");
  const std::string kit = chr::expand_env(cat.netlist, "test");
  const std::string netlist = dir.path + "/DFFHQNx2_ASAP7_75t_R.sp";
  std::ofstream(netlist) << chr::prepare_cell(test::slurp(kit), kit, cell.name);
  const std::string models = chr::expand_env("$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm", "test");
  const std::string init = "osdi " + chr::expand_env("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi", "test") + "\nset num_threads=1\n";
  chr::Thresholds th;
  th.vdd = 0.7;
  th.temp = 25;

  // The study's run
  const auto tree = rc::read_spef(study::cell_spef(test::committed("unbal_17_s3"), "QN"), "unbal_17_s3.spef").at(0);
  double td_max = 0;
  for (const auto& d : rc::elmore(tree)) td_max = std::max(td_max, d.td_ps);
  const auto plan = study::delay_first_event(
      chr::plan_arc(cell, cell.arcs[0], cell.arcs[0].side_states[0], th, 80, study::settle_load_ff(tree.c_total_ff(), 0, td_max)),
      chr::written_by_ps(), study::kSettleTimeConstants * td_max);
  const auto pacing = study::tree_pacing(plan, td_max, chr::settle_ps(tree.c_total_ff()));
  ASSERT_FALSE(pacing.windows.empty());
  spice::RunSpec spec;
  spec.id = "study";
  spec.deck = study::tree_deck(spice::read_template(test::source_dir() + "/decks/audit_tree.sp"), plan, cell, th, models, netlist,
                               pacing, tree);
  spec.spiceinit = init;
  spec.figures = study::tree_figures(tree);
  spec.tstop_ps = plan.tstop_ps;
  spice::RunLimits limits;
  limits.workers = 1;
  limits.max_points = 40000;
  const auto r = study::tree_result(spice::run_all(dir.path + "/runs", {spec}, limits, "study").at("study"), plan, th, tree);

  // The second deck
  const std::string second = dir.path + "/second";
  fs::create_directories(second);
  std::ofstream(second + "/deck.sp") << spice::fill(
      spice::read_template(test::source_dir() + "/tests/cases/study/dffhqnx2_unbal_17_s3_second.sp"),
      {{"models", models}, {"netlist", netlist}, {"tree", test::source_dir() + "/tests/cases/rc/unbal_17_s3.sp"}},
      "dffhqnx2_unbal_17_s3_second.sp");
  std::ofstream(second + "/.spiceinit") << init;
  const auto run = spice::run_ngspice(second, "deck.sp", "ngspice.log");
  ASSERT_EQ(run.exit_code, 0);
  std::map<std::string, double> s;
  const std::regex line(R"(^(second_\w+)\s*=\s*(\S+))");
  std::istringstream log(test::slurp(run.log_path));
  for (std::string l; std::getline(log, l);) {
    std::smatch m;
    if (std::regex_search(l, m, line)) s[m[1]] = std::stod(m[2]);
  }
  ASSERT_EQ(s.size(), 8u) << "a .meas of the second deck failed";
  EXPECT_LT(s.at("second_far2_before_rise"), 0.001);
  EXPECT_GT(s.at("second_far2_before_fall"), 0.699);

  // Driver pin and both sinks, both edges
  const char* edges[2] = {"rise", "fall"};
  for (int k = 0; k < 2; ++k) {
    ASSERT_EQ(r.events[k].edge, edges[k]);
    const std::string e = std::string("second_") + edges[k];
    std::cout << edges[k] << ": study " << r.events[k].driver_ps << ", " << r.events[k].sink_ps[0] << ", " << r.events[k].sink_ps[1]
              << " ps; second deck " << s.at(e + "_driver") * 1e12 << ", " << s.at(e + "_s1") * 1e12 << ", " << s.at(e + "_s2") * 1e12
              << " ps\n";
    EXPECT_NEAR(r.events[k].driver_ps, s.at(e + "_driver") * 1e12, 0.25);
    EXPECT_NEAR(r.events[k].sink_ps[0], s.at(e + "_s1") * 1e12, 0.25);
    EXPECT_NEAR(r.events[k].sink_ps[1], s.at(e + "_s2") * 1e12, 0.25);
  }
}
