// The study against the tools: OpenSTA's lumped_cap calculator against P1, every committed tree read by OpenSTA
// with no warning and its full load, the tree deck at one point against a second ngspice deck, and tla audit
// refusing a missing or garbled input.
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

// tla audit stops before any run on a missing library, a garbled tree, a missing tree or header; tla audit-report
// on a missing or garbled findings.csv.
TEST(AuditCmd, RefusesAMissingOrGarbledInput) {
  test::ScratchDir dir("audit-cmd");
  const std::string src = test::source_dir();
  ASSERT_EQ(test::run_tla(dir.path, "intake --catalogue '" + src + "/cells/asap7_seq.json' --out cells --check-deck '" + src +
                                  "/decks/intake_check.sp'")
                .exit_code,
            0);
  const std::string common = "audit --catalogue '" + src + "/cells/asap7_seq.json' --cells cells --deck '" + src +
                             "/decks/audit_tree.sp' --sta-script '" + src + "/sta/audit_tree.tcl' --port-deck '" + src +
                             "/decks/audit_port.sp' --port-script '" + src + "/sta/audit_port.tcl' --slew 10 --workers 1 --out out ";
  const std::string cases = "--cases '" + src + "/tests/cases/rc' ";

  // A slew at or under 0 is refused before anything is written
  for (const char* slew : {"0", "-5"}) {
    auto refused = test::run_tla(dir.path, common + cases + "--libs '" + src + "/liberty' --tree chain_03 --slew=" + slew);
    EXPECT_EQ(refused.exit_code, 2);
    EXPECT_NE(refused.output.find("every value must be a number over 0"), std::string::npos) << refused.output;
    EXPECT_FALSE(fs::exists(dir.path + "/out"));
  }

  auto r = test::run_tla(dir.path, common + cases + "--libs nolibs --tree chain_03");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_NE(r.output.find("cannot open the library"), std::string::npos);

  r = test::run_tla(dir.path, common + cases + "--libs '" + src + "/liberty' --tree no_such_tree");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_NE(r.output.find("no_such_tree.spef"), std::string::npos);

  fs::create_directories(dir.path + "/garbled");
  std::string text = test::slurp(src + "/tests/cases/rc/chain_03.spef");
  text.replace(text.find("*RES\n1 in chain_03:1 188.502132679"), 34, "*RES\n1 in chain_03:1 188.5o2132679");
  std::ofstream(dir.path + "/garbled/chain_03.spef") << text;
  r = test::run_tla(dir.path, common + "--cases garbled --libs '" + src + "/liberty'");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_NE(r.output.find("garbled/chain_03.spef:"), std::string::npos);

  fs::remove(dir.path + "/cells/tt/header.json");
  r = test::run_tla(dir.path, common + cases + "--libs '" + src + "/liberty' --tree chain_03");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_FALSE(fs::exists(dir.path + "/out/tt/findings.csv"));

  r = test::run_tla(dir.path, "audit-report --findings out/none.csv --out report.md --made-by x");
  EXPECT_EQ(r.exit_code, 2);
  std::ofstream(dir.path + "/bad.csv") << "cell,arc\nA,B\n";
  r = test::run_tla(dir.path, "audit-report --findings bad.csv --out report.md --made-by x");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_FALSE(fs::exists(dir.path + "/report.md"));
}

// A folder holding one SPEF of 17 significant digits, with a node of two *CAP lines, runs through tla audit for
// one cell and the port at one slew and through tla elmore. A run of chosen cells writes to build/audit-subset and
// says so, a second run says that it replaced the findings, and an unknown or uncharacterised cell is refused
// before any run. tla audit-report makes its own made-by line and writes one plot per predictor beside the report.
TEST(AuditCmd, SeventeenDigitSpefRunsThrough) {
  test::ScratchDir dir("audit-digits");
  const std::string src = test::source_dir();
  ASSERT_EQ(test::run_tla(dir.path, "intake --catalogue '" + src + "/cells/asap7_seq.json' --out cells --check-deck '" + src +
                                  "/decks/intake_check.sp'")
                .exit_code,
            0);
  const std::string common = "audit --cells cells --libs '" + src + "/liberty' --deck '" + src + "/decks/audit_tree.sp' --sta-script '" +
                             src + "/sta/audit_tree.tcl' --port-deck '" + src + "/decks/audit_port.sp' --port-script '" + src +
                             "/sta/audit_port.tcl' --workers 1 --slew 80 --cases '" + src + "/tests/cases/spef/digits17' ";
  const std::string catalogue = "--catalogue '" + src + "/cells/asap7_seq.json' ";

  // Refuse a cell the catalogue lacks, or one it does not mark as characterised
  auto r = test::run_tla(dir.path, common + catalogue + "--cell NOCELL_ASAP7_75t_R --cell port");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_NE(r.output.find("no cell NOCELL_ASAP7_75t_R in the catalogue"), std::string::npos);
  std::string text = test::slurp(src + "/cells/asap7_seq.json");
  const auto at = text.find("\"characterised\": true", text.find("\"name\": \"DFFLQx4_ASAP7_75t_R\""));
  text.replace(at, 21, "\"characterised\": false");
  std::ofstream(dir.path + "/catalogue.json") << text;
  r = test::run_tla(dir.path, common + "--catalogue catalogue.json --cell DFFLQx4_ASAP7_75t_R");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_NE(r.output.find("DFFLQx4_ASAP7_75t_R is not characterised"), std::string::npos);
  EXPECT_FALSE(fs::exists(dir.path + "/build"));

  // Run one cell and the port, twice
  r = test::run_tla(dir.path, common + catalogue + "--cell DFFHQNx2_ASAP7_75t_R --cell port");
  ASSERT_EQ(r.exit_code, 0);
  EXPECT_NE(r.output.find("writes to build/audit-subset, not to the main job's build/audit"), std::string::npos);
  EXPECT_EQ(r.output.find("replacing"), std::string::npos);
  EXPECT_NE(r.output.find("audit_acausal_dmp_ceff_two_pole = 0"), std::string::npos);
  const auto findings = study::read_findings(dir.path + "/build/audit-subset/tt/findings.csv");
  // 3 sinks, 2 edges, 4 predictors, for the cell and for the port
  ASSERT_EQ(findings.size(), 48u);
  EXPECT_EQ(std::count_if(findings.begin(), findings.end(), [](const study::Finding& f) { return f.is_port(); }), 24);
  for (const auto& f : findings) EXPECT_EQ(f.tree, "star_08d");
  r = test::run_tla(dir.path, common + catalogue + "--cell DFFHQNx2_ASAP7_75t_R --cell port");
  ASSERT_EQ(r.exit_code, 0);
  EXPECT_NE(r.output.find("(replacing the findings.csv that was there)"), std::string::npos);
  EXPECT_NE(r.output.find("(3 reused)"), std::string::npos);

  // A run that fails (ngspice not found) leaves no findings behind for a report to take
  fs::create_directories(dir.path + "/failed/tt");
  std::ofstream(dir.path + "/failed/tt/findings.csv") << test::slurp(dir.path + "/build/audit-subset/tt/findings.csv");
  setenv("TLA_NGSPICE", "/nonexistent/ngspice", 1);
  r = test::run_tla(dir.path, common + catalogue + "--cell DFFHQNx2_ASAP7_75t_R --slew 10 --out failed");
  unsetenv("TLA_NGSPICE");
  EXPECT_NE(r.exit_code, 0);
  EXPECT_FALSE(fs::exists(dir.path + "/failed/tt/findings.csv"));
  EXPECT_NE(test::run_tla(dir.path, "audit-report --findings failed/tt/findings.csv --out failed.md").exit_code, 0);

  r = test::run_tla(dir.path, "elmore --check --cases '" + src + "/tests/cases/spef/digits17' --out elmore.csv");
  EXPECT_EQ(r.exit_code, 0);
  EXPECT_NE(r.output.find("sinks = 3"), std::string::npos);

  r = test::run_tla(dir.path, "audit-report --findings build/audit-subset/tt/findings.csv --out report/study.md");
  ASSERT_EQ(r.exit_code, 0);
  const std::string md = test::slurp(dir.path + "/report/study.md");
  EXPECT_NE(md.find("\n\nMade by `tla audit-report --findings build/audit-subset/tt/findings.csv --out report/study.md` at "), std::string::npos)
      << md;
  EXPECT_NE(md.find(" with ngspice-"), std::string::npos);
  EXPECT_NE(md.find(" and OpenSTA "), std::string::npos);
  EXPECT_TRUE(fs::exists(dir.path + "/report/study_P1.svg"));
  EXPECT_NE(md.find("![P1: error against ngspice by tree family](study_P1.svg)"), std::string::npos);
  r = test::run_tla(dir.path, "audit-report --findings build/audit-subset/tt/findings.csv --out report/study.md --made-by 'Made by hand.'");
  EXPECT_NE(test::slurp(dir.path + "/report/study.md").find("Made by hand."), std::string::npos);
}
