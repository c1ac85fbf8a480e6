// Wire models against ngspice runs of their own subcircuits
#include <gtest/gtest.h>

#include <cmath>
#include <map>
#include <sstream>

#include "rc/spice_rc.hpp"
#include "scratch_dir.hpp"
#include "spice/run.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"
#include "util/text.hpp"
#include "wire/model.hpp"
#include "wire/netlist.hpp"

using namespace tla;

namespace {

struct Measured {
  double t50 = 0, t10 = 0, t90 = 0;
};

// Step the models and measure each sink port: t50 from the input's 50%, t10 and t90 from the ramp's start. With
// behind_megohm the source drives in through 1 Mohm, so that any current the models drew would move their own input.
std::map<std::string, Measured> simulate(const std::string& dir, const std::string& models, const std::string& instance,
                                         const std::vector<std::string>& ports, double t_r_ps, double tstop_ps, bool behind_megohm,
                                         double& load) {
  std::ostringstream deck;
  deck << "* wire model step test\n" << models << "\nVsrc src 0 PWL(0 0 " << format_number(t_r_ps * 1e-12) << " 1)\n"
       << (behind_megohm ? "Rsrc src in 1e6\n" : "Vtie src in 0\n") << instance << "\n.options reltol=1e-6 abstol=1e-18 vntol=1e-12 chgtol=1e-24\n.control\ntran "
       << format_number(t_r_ps * 1e-12) << " " << format_number(tstop_ps * 1e-12) << " 0 " << format_number(tstop_ps * 1e-12 / 5000)
       << "\nlet load = abs(v(src) - v(in))\nmeas tran load_max MAX load\n";
  for (const auto& p : ports)
    deck << "meas tran t50_" << p << " TRIG v(src) VAL=0.5 RISE=1 TARG v(" << p << ") VAL=0.5 RISE=1\n"
         << "meas tran t10_" << p << " WHEN v(" << p << ")=0.1 RISE=1\nmeas tran t90_" << p << " WHEN v(" << p << ")=0.9 RISE=1\n";
  deck << ".endc\n.end\n";
  test::write_temp(dir, "step.sp", deck.str());
  const auto run = spice::run_ngspice(dir, "step.sp", "step.log");
  EXPECT_EQ(run.exit_code, 0);

  // Read the measures
  std::map<std::string, double> values;
  std::istringstream log(test::slurp(run.log_path));
  std::string line;
  while (std::getline(log, line)) {
    const auto w = words_of(line);
    double v = 0;
    if (w.size() >= 3 && w[1] == "=" && parse_number(w[2], v)) values[w[0]] = v * 1e12;
  }
  EXPECT_TRUE(values.count("load_max")) << test::slurp(run.log_path);
  load = values.count("load_max") ? values["load_max"] / 1e12 : 1;
  std::map<std::string, Measured> out;
  for (const auto& p : ports) {
    for (const char* q : {"t50_", "t10_", "t90_"}) EXPECT_TRUE(values.count(q + p)) << q << p << "\n" << test::slurp(run.log_path);
    out[p] = {values["t50_" + p], values["t10_" + p], values["t90_" + p]};
  }
  return out;
}

// Within 0.1% and ten ramp times, which a factor of 2, a swapped tau or a wrong stage would far exceed
void expect_close(double model, double measured, double t_r, const std::string& what) {
  EXPECT_NEAR(measured, model, 1e-3 * model + 10 * t_r) << what;
}

}  // namespace

TEST(WireSim, EachModelKindStepsAsItsClosedFormOrRootSearchSays) {
  test::ScratchDir dir("wire-sim");
  const std::vector<wire::SinkModel> sinks{wire::fit_sink("s1", 10, 100), wire::fit_sink("s2", 10, 85), wire::fit_sink("s3", 10, 105),
                                           wire::fit_sink("s4", 10, 150)};
  ASSERT_EQ(sinks[0].kind, wire::Kind::one_pole);
  ASSERT_EQ(sinks[1].kind, wire::Kind::two_poles);
  ASSERT_EQ(sinks[2].kind, wire::Kind::pole_zero);
  ASSERT_EQ(sinks[3].kind, wire::Kind::pole_zero);
  const double t_r = 1e-4;
  double load = 1;
  const auto measured =
      simulate(dir.path, wire::transfer_subcircuit("t", sinks), "X1 in s1 s2 s3 s4 t_transfer", {"s1", "s2", "s3", "s4"}, t_r, 300, true, load);
  EXPECT_LT(load, 1e-9);
  for (const auto& s : sinks) {
    const auto f = wire::step_figures(s);
    const Measured& m = measured.at(s.sink);
    std::cout << s.sink << " " << wire::kind_name(s.kind) << ": t50 " << f.t50_ps << " ps against ngspice " << m.t50 << ", t10-90 "
              << f.t1090_ps() << " against " << m.t90 - m.t10 << "\n";
    expect_close(f.t50_ps, m.t50, t_r, s.sink + " t50");
    expect_close(f.t1090_ps(), m.t90 - m.t10, t_r, s.sink + " t10-90");
  }
}

// The whole file of a committed tree, with its pi load on the same driver, as ngspice reads it: every sink of
// unbal_11_r4 (one pole, two poles and pole-zero models) against wire.csv's figures.
TEST(WireSim, ACommittedTreesFileStepsAsItsFiguresSay) {
  test::ScratchDir dir("wire-sim");
  const auto tree = test::committed("unbal_11_r4");
  const auto sinks = wire::fit_tree(tree);
  const std::string file = wire::wire_file(tree, wire::pi_model(tree), sinks, "written by a test");
  std::vector<std::string> ports;
  std::string instance = "Xload in unbal_11_r4_pi\nXmodel in";
  for (const auto& s : sinks) {
    ports.push_back(rc::spice_pin_node(s.sink));
    instance += " " + ports.back();
  }
  instance += " unbal_11_r4_transfer";
  double t_r = 1e9, tstop = 0;
  for (const auto& s : sinks) {
    t_r = std::min(t_r, s.m1_ps / 1e4);
    tstop = std::max(tstop, 30 * s.m2_ps2 / s.m1_ps);
  }
  double load = 1;
  const auto measured = simulate(dir.path, file, instance, ports, t_r, tstop, false, load);
  for (const auto& s : sinks) {
    const auto f = wire::step_figures(s);
    const Measured& m = measured.at(rc::spice_pin_node(s.sink));
    expect_close(f.t50_ps, m.t50, t_r, s.sink + " t50");
    expect_close(f.t1090_ps(), m.t90 - m.t10, t_r, s.sink + " t10-90");
  }
}
