// Tests of the port as a driver
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include "study/port.hpp"
#include "study/predict.hpp"
#include "study/sta_views.hpp"
#include "spice/runner.hpp"
#include "rc/elmore.hpp"
#include "rc/spef.hpp"
#include "scratch_dir.hpp"
#include "spice/deck.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

using namespace tla;
namespace fs = std::filesystem;

namespace {

std::string cases() { return test::source_dir() + "/tests/cases/rc"; }

chr::Thresholds thresholds() {
  chr::Thresholds th;
  th.vdd = 0.7;
  th.temp = 25;
  return th;
}

std::string deck_template() { return spice::read_template(test::source_dir() + "/decks/audit_port.sp"); }

// Runs the port's deck of one tree, slew and edge in folder and returns each sink's arrival in ps.
std::vector<double> simulate(const std::string& folder, const rc::Tree& tree, double slew, bool rise) {
  double td_max = 0;
  for (const auto& d : rc::elmore(tree)) td_max = std::max(td_max, d.td_ps);
  const auto run = study::port_run(deck_template(), tree, thresholds(), slew, rise, td_max);
  spice::RunSpec spec;
  spec.id = tree.name + (rise ? "_rise_" : "_fall_") + format_number(slew);
  spec.deck = run.deck;
  spec.spiceinit = "set num_threads=1\n";
  spec.figures = run.figures;
  spec.tstop_ps = run.tstop_ps;
  spice::RunLimits limits;
  limits.workers = 1;
  limits.max_points = 40000;
  return study::port_arrivals(spice::run_all(folder, {spec}, limits, "port").at(spec.id), tree, spec.id);
}

}  // namespace

// OpenSTA reads each committed tree as its own Verilog and SPEF give it: the port's views carry the same ports,
// and the SPEF reads back bit-equal to the tree.
TEST(AuditPort, ViewsHoldTheCommittedTrees) {
  const auto ports = [](const std::string& verilog) {
    const auto open = verilog.find("module "), from = verilog.find('(', open), to = verilog.find(')', open);
    std::set<std::string> out;
    std::istringstream list(verilog.substr(from + 1, to - from - 1));
    for (std::string port; std::getline(list, port, ',');) out.insert(port.substr(port.find_first_not_of(' ')));
    return out;
  };
  int trees = 0;
  for (const auto& e : fs::directory_iterator(cases())) {
    if (e.path().extension() != ".spef") continue;
    const std::string name = e.path().stem().string();
    const auto tree = test::committed(name);
    EXPECT_NO_THROW(study::check_same_rc(tree, rc::read_spef(study::port_spef(tree), name + ".spef").at(0), "in")) << name;
    const std::string verilog = study::port_verilog(tree);
    EXPECT_EQ(ports(verilog), ports(read_text_file(cases() + "/" + name + ".v"))) << name;
    EXPECT_NE(verilog.find("  input in;\n"), std::string::npos);
    ++trees;
  }
  EXPECT_GE(trees, 40);
}

TEST(AuditPort, RefusesATreeDrivenFromAnInstancePin) {
  auto tree = test::committed("rc1");
  tree.nodes[0].name = "u1:QN";
  EXPECT_THROW(study::port_spef(tree), InputError);
  EXPECT_THROW(study::port_verilog(tree), InputError);
}

TEST(AuditPort, DeckRampsFromTheDriverNodeAndMeasuresEverySink) {
  const auto tree = test::committed("bal2_07");
  // 10 ps from 10 to 90 % is a full ramp of 12.5 ps; the run lasts it and two T_D,max
  const auto run = study::port_run(deck_template(), tree, thresholds(), 10, false, 3);
  EXPECT_DOUBLE_EQ(run.tstop_ps, 18.5);
  EXPECT_NE(run.deck.find("Vport in 0 PWL(0 0.7 12.5p 0)"), std::string::npos) << run.deck;
  EXPECT_NE(run.deck.find("meas tran delay_s4 trig v(in) val=0.35 fall=1 targ v(s4) val=0.35 fall=1"), std::string::npos);
  EXPECT_NE(run.deck.find("tran 0.25p 18.5p 0 0.37p"), std::string::npos);
  EXPECT_EQ(run.deck.find('{'), std::string::npos);
  EXPECT_EQ(run.figures.size(), 4u);
  EXPECT_THROW(study::port_run(deck_template(), tree, thresholds(), 0, true, 3), InputError);
}

TEST(AuditPort, RefusesAMissingOrNonPositiveArrival) {
  const auto tree = test::committed("unbal_12_d");
  std::map<std::string, double> figures = {{"delay_s1", 2e-12}, {"delay_s2", 3e-12}};
  EXPECT_EQ(study::port_arrivals(figures, tree, "t"), (std::vector<double>{2, 3}));
  figures["delay_s2"] = 0;
  EXPECT_THROW(study::port_arrivals(figures, tree, "t"), RunError);
  figures.erase("delay_s2");
  EXPECT_THROW(study::port_arrivals(figures, tree, "t"), RunError);
}

TEST(AuditPort, LibraryCarriesTheHeaderThresholds) {
  chr::ShippedHeader h;
  h.library = "shipped";
  for (const auto& a : chr::kHeaderAttributes) h.simple[a] = "1";
  h.simple["slew_lower_threshold_pct_rise"] = "10";
  h.simple["slew_upper_threshold_pct_rise"] = "90";
  h.capacitive_load_unit = "1,ff";
  const std::string lib = study::port_library(h);
  EXPECT_NE(lib.find("slew_lower_threshold_pct_rise : 10;"), std::string::npos) << lib;
  EXPECT_NE(lib.find("slew_upper_threshold_pct_rise : 90;"), std::string::npos);
  EXPECT_EQ(lib.find("cell ("), std::string::npos);
}

// rc1 (R = 924.622 ohm, C = 2 fF, tau = 1.849244 ps) driven by a ramp of full time T: the sink is
// (t - tau (1 - exp(-t/tau))) / T during the ramp and 1 - (tau/T)(1 - exp(-T/tau)) exp(-(t - T)/tau) after it.
// Its 50% crossing less T/2, solved by bisection, is 1.825780 ps at T = 12.5 ps (slew 10 ps) and 1.849244 ps at
// T = 100 ps (slew 80 ps), 0.987 and 1.000 of T_D.
TEST(AuditPortSim, SingleRcAgainstTheClosedForm) {
  test::ScratchDir dir("port-rc1");
  const auto tree = test::committed("rc1");
  const double tau = 924.622 * 2 * rc::kOhmFemtofaradToPs;
  for (double slew : {10.0, 80.0}) {
    const double ramp = slew / 0.8;
    const auto v = [&](double t) {
      return t <= ramp ? (t - tau * (1 - std::exp(-t / tau))) / ramp
                       : 1 - tau / ramp * (1 - std::exp(-ramp / tau)) * std::exp(-(t - ramp) / tau);
    };
    double low = 0, high = ramp + 20 * tau;
    for (int i = 0; i < 200; ++i) (v((low + high) / 2) < 0.5 ? low : high) = (low + high) / 2;
    const double closed = low - ramp / 2;
    for (bool rise : {true, false}) {
      const double simulated = simulate(dir.path, tree, slew, rise).at(0);
      std::cout << "rc1 at " << slew << " ps " << (rise ? "rise" : "fall") << ": ngspice " << simulated << " ps, closed form " << closed
                << " ps\n";
      EXPECT_NEAR(simulated, closed, 1e-3);
    }
  }
}

// OpenSTA's default calculator at the port gives ln(2) * T_D whatever the slew: chain_12 at 10 and 80 ps, its
// load the tree's, the port's own arrival 0.
TEST(AuditPortSim, OpenStaGivesLn2TdAtThePort) {
  test::ScratchDir dir("port-sta");
  const auto tree = test::committed("chain_12");
  const double t50_est = rc::elmore(tree).at(0).t50_est_ps;
  std::ofstream(dir.path + "/chain_12.spef") << study::port_spef(tree);
  std::ofstream(dir.path + "/chain_12.v") << study::port_verilog(tree);
  std::ofstream(dir.path + "/ports.lib") << read_text_file(test::source_dir() + "/sta/ports_only.lib");
  for (double slew : {10.0, 80.0}) {
    study::StaSession s;
    s.liberty = dir.path + "/ports.lib";
    s.verilog = dir.path + "/chain_12.v";
    s.spef = dir.path + "/chain_12.spef";
    s.top = "chain_12";
    s.calculator = "dmp_ceff_elmore";
    s.clock = s.related = s.driver = "in";
    s.slew_ps = slew;
    s.sinks = {"s1"};
    s.pin_loads_ff.push_back(tree.nodes[tree.sinks()[0]].c_pin_ff);
    const std::string log = "port_" + format_number(slew) + ".log";
    const auto r = study::read_sta_log(study::run_sta_session(s, test::source_dir() + "/sta/audit_port.tcl", dir.path, log), log, {"in", "s1"});
    EXPECT_NO_THROW(study::check_sta_load(r, tree, log));
    for (const char* edge : {"rise", "fall"}) {
      EXPECT_EQ(r.arrivals.at("in").at(edge, '^', log), 0);
      std::cout << slew << " ps " << edge << ": OpenSTA " << r.arrivals.at("s1").at(edge, '^', log) << " ps, ln(2) * T_D " << t50_est << " ps\n";
      EXPECT_NEAR(r.arrivals.at("s1").at(edge, '^', log), t50_est, 1e-5);
    }
  }
}
