// Tests of the case set
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <fstream>
#include <set>
#include <sstream>

#include "rc/cases.hpp"
#include "rc/elmore.hpp"
#include "rc/spef.hpp"
#include "rc/spice_rc.hpp"
#include "test_util.hpp"
#include "util/error.hpp"

using namespace tla;

TEST(Cases, LayerRcFromThePlatform) {
  const auto layers = rc::read_layer_rc(rc::default_setrc());
  ASSERT_EQ(layers.size(), 6u);
  EXPECT_EQ(layers[0].name, "M2");
  EXPECT_NEAR(layers[0].r_ohm_per_um, 46.2311, 1e-9);  // 4.62311E-02 kilo-ohm per micron
  EXPECT_NEAR(layers[0].c_ff_per_um, 0.184542, 1e-12);
  EXPECT_EQ(layers[5].name, "M7");
}

TEST(Cases, RefusesAMissingOrShortRcScript) {
  EXPECT_THROW(rc::read_layer_rc("/nonexistent/setRC.tcl"), InputError);
  const std::string dir = test::temp_dir("setrc");
  EXPECT_THROW(rc::read_layer_rc(test::write_temp(dir, "short.tcl", "set_layer_rc -layer M2 -resistance 1 -capacitance 1\n")), InputError);
}

// A layer line of M2..M7 with a value at or under zero, missing or garbled is refused at its line; M1's line may
// carry a stand-in (the platform's is 1e-10).
TEST(Cases, RefusesALayerValueAtOrUnderZeroAtItsLine) {
  const std::string dir = test::temp_dir("setrc");
  const std::string text = test::slurp(rc::default_setrc());
  const auto line_with = [&](const std::string& from, const std::string& to) {
    std::string t = text;
    const auto at = t.find(from);
    if (at == std::string::npos) ADD_FAILURE() << from;
    t.replace(at, from.size(), to);
    try {
      rc::read_layer_rc(test::write_temp(dir, "setRC.tcl", t));
    } catch (const InputError& e) {
      return e.line();
    }
    return -1L;
  };
  EXPECT_EQ(line_with("-layer M2 -resistance 4.62311E-02", "-layer M2 -resistance 0"), 4);
  EXPECT_EQ(line_with("-layer M2 -resistance 4.62311E-02", "-layer M2 -resistance -4.62311E-02"), 4);
  EXPECT_EQ(line_with("-layer M2 -resistance 4.62311E-02", "-layer M2 -resistance 1e-300"), -1);
  EXPECT_EQ(line_with("-capacitance 1.47030E-01", "-capacitance 0"), 9);
  EXPECT_EQ(line_with("-capacitance 1.47030E-01", "-capacitance 1.4703o"), 9);
  EXPECT_EQ(line_with("-layer M5 -resistance 1.93005E-02 -capacitance 1.71593E-01", "-layer M5 -resistance 1.93005E-02"), 7);
  EXPECT_EQ(line_with("-layer M1 -resistance 7.04175E-02 -capacitance 1e-10", "-layer M1 -resistance 7.04175E-02 -capacitance -4.8e-02"), -1);
  std::filesystem::remove_all(dir);
}

TEST(Cases, CommittedSetEqualsTheGenerator) {
  const auto trees = rc::make_cases(1, rc::read_layer_rc(rc::default_setrc()));
  const std::string dir = test::source_dir() + "/tests/cases/rc";
  std::set<std::string> names;
  int chain = 0, balanced = 0, unbalanced = 0, nmin = 1000, nmax = 0;
  const std::string origin = "written by tla trees --seed 1 from the same in-memory tree as its .spef";
  for (const auto& t : trees) {
    names.insert(t.name);
    EXPECT_EQ(test::slurp(dir + "/" + t.name + ".spef"), rc::write_spef(t, {}, "tla trees")) << t.name;
    EXPECT_EQ(test::slurp(dir + "/" + t.name + ".sp"), rc::write_spice(t, origin)) << t.name;
    EXPECT_TRUE(std::filesystem::exists(dir + "/" + t.name + ".v")) << t.name;
    const std::string family = rc::tree_family(t.name);
    if (family == "single") continue;
    const int n = static_cast<int>(t.nodes.size());
    EXPECT_NE(t.name.find(n < 10 ? "_0" + std::to_string(n) : "_" + std::to_string(n)), std::string::npos) << t.name;
    chain += family == "chain";
    balanced += family == "balanced";
    unbalanced += family == "unbalanced";
    nmin = std::min(nmin, n);
    nmax = std::max(nmax, n);
  }
  EXPECT_EQ(names.size(), trees.size());
  // Nothing else: a tree the generator no longer writes is not left behind.
  for (const auto& e : std::filesystem::directory_iterator(dir)) {
    const auto ext = e.path().extension().string();
    EXPECT_TRUE(names.count(e.path().stem().string()) && (ext == ".spef" || ext == ".sp" || ext == ".v")) << e.path();
  }
  EXPECT_TRUE(names.count("rc1"));
  EXPECT_TRUE(names.count("unbal_17_s3"));
  EXPECT_GE(trees.size() - 1, 30u);
  EXPECT_GE(chain, 3);
  EXPECT_GE(balanced, 3);
  EXPECT_GE(unbalanced, 3);
  EXPECT_EQ(nmin, 3);
  EXPECT_EQ(nmax, 300);  // the 300-node wide-spread tree; the spec row asks for 40 or more
}

TEST(Cases, WideSpreadShieldedAndE9Trees) {
  const auto trees = rc::make_cases(1, rc::read_layer_rc(rc::default_setrc()));
  std::map<std::string, std::pair<double, double>> span;
  for (const auto& t : trees) {
    double lo = 1e300, hi = 0;
    for (const auto& d : rc::elmore(t)) {
      lo = std::min(lo, d.td_ps);
      hi = std::max(hi, d.td_ps);
    }
    span[t.name] = {lo, hi};
  }
  ASSERT_TRUE(span.count("wide_40_w1") && span.count("wide_300_w2"));
  EXPECT_GE(span["wide_40_w1"].second / span["wide_40_w1"].first, 5e7);
  EXPECT_GE(span["wide_300_w2"].second / span["wide_300_w2"].first, 1e9);
  EXPECT_EQ(rc::tree_family("wide_300_w2"), "wide");
  ASSERT_TRUE(span.count("shield_13_h1") && span.count("shield_22_h2"));
  EXPECT_EQ(rc::tree_family("shield_13_h1"), "shielded");
  // E9: the shallow sink's T_D is under 1 ps beside a trunk whose far end is over 2000 ps.
  ASSERT_TRUE(span.count("unbal_39_e9"));
  EXPECT_LT(span["unbal_39_e9"].first, 1.0);
  EXPECT_GT(span["unbal_39_e9"].second, 2000.0);
}

TEST(Cases, SameSeedSameDraws) {
  rc::Rng a(7), b(7), c(8);
  for (int i = 0; i < 5; ++i) {
    const auto x = a.next();
    EXPECT_EQ(x, b.next());
    EXPECT_NE(x, c.next());
  }
  rc::Rng r(1);
  for (int i = 0; i < 1000; ++i) {
    const double u = r.uniform(0.5, 20);
    EXPECT_GE(u, 0.5);
    EXPECT_LT(u, 20);
    const int k = r.integer(2, 4);
    EXPECT_GE(k, 2);
    EXPECT_LE(k, 4);
  }
}

TEST(Cases, HeavyStubSeparatesOnPathFromOffPath) {
  // The light sink behind the branch node carries the heavy stub's charge only through the common path.
  const auto trees = rc::make_cases(1, rc::read_layer_rc(rc::default_setrc()));
  for (const auto& t : trees) {
    if (t.name != "unbal_17_s3") continue;
    const auto d = rc::elmore(t);
    ASSERT_EQ(d.size(), 2u);
    EXPECT_LT(d[0].td_ps, d[1].td_ps);  // s1, the light sink, is faster than the stub's end
    return;
  }
  FAIL() << "unbal_17_s3 is not in the set";
}

TEST(Cases, LocalNetsOfADesign) {
  const auto layers = rc::read_layer_rc(rc::default_setrc());
  rc::Rng rng(1);
  for (int loads = 1; loads <= 4; ++loads) {
    for (int draw = 0; draw < 50; ++draw) {
      std::vector<std::string> pins;
      for (int k = 0; k < loads; ++k) pins.push_back("u" + std::to_string(k) + ":D");
      const auto t = rc::make_local_net("n1", "u9:Q", pins, rng, layers);
      ASSERT_EQ(t.sinks().size(), static_cast<size_t>(loads));
      EXPECT_EQ(t.nodes[0].name, "u9:Q");
      std::set<std::string> named;
      for (int s : t.sinks()) {
        named.insert(t.nodes[s].name);
        EXPECT_EQ(t.nodes[s].c_pin_ff, 0);
      }
      EXPECT_EQ(named, std::set<std::string>(pins.begin(), pins.end()));
      // 1 to 50 um of M2 to M4: the wire's capacitance lies between the thinnest and the thickest per micron
      const double c = t.c_wire_total_ff();
      EXPECT_GE(c, 1.0 * layers[1].c_ff_per_um - 1e-12);
      EXPECT_LE(c, 50.0 * layers[2].c_ff_per_um + 1e-12);
      // Every leaf is a load: no wire ends in nothing
      const auto children = t.children();
      for (size_t k = 1; k < t.nodes.size(); ++k) {
        if (children[k].empty()) {
          EXPECT_TRUE(t.nodes[k].is_sink) << t.nodes[k].name;
        }
      }
      if (loads == 1) {
        EXPECT_LE(t.nodes.size(), 4u);  // one to three segments
      }
    }
  }
  // The same seed draws the same net; no load, or five, is refused
  rc::Rng a(3), b(3);
  EXPECT_EQ(rc::write_spef(rc::make_local_net("n", "a:Q", {"b:D", "c:D"}, a, layers)),
            rc::write_spef(rc::make_local_net("n", "a:Q", {"b:D", "c:D"}, b, layers)));
  EXPECT_THROW(rc::make_local_net("n", "a:Q", {}, a, layers), std::runtime_error);
  EXPECT_THROW(rc::make_local_net("n", "a:Q", {"b:D", "c:D", "d:D", "e:D", "f:D"}, a, layers), std::runtime_error);
}
