// The timed-path gate: OpenSTA's listing, the stimulus, the pairing, ngspice's edges and the 10% limit
#include <gtest/gtest.h>

#include <cmath>
#include <regex>

#include "audit/paths.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

using namespace tla;

namespace {

std::string cases(const std::string& name) { return test::source_dir() + "/tests/cases/" + name; }

std::string sta_log() { return read_text_file(cases("paths/paths_s10.log")); }

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  const auto at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  return text.replace(at, from.size(), to);
}

long refused_at(const std::string& text) {
  try {
    audit::read_sta_paths(text, "paths.log");
  } catch (const InputError& e) {
    return e.line();
  }
  return -1;
}

const char* kToggle = "clk_ff^ _2_/CLK^ _2_/GCLK^ _6_/CLK^ _6_/QNv _6_/Dv";

audit::StaPath toggle_path() {
  for (const auto& p : audit::read_sta_paths(sta_log(), "paths_s10.log"))
    if (p.signature() == kToggle) return p;
  ADD_FAILURE() << "no toggle path in the log";
  return {};
}

audit::Stimulus stimulus() {
  return audit::read_stimulus(cases("designs/paths_block.events.csv"), cases("designs/paths_block.state.csv"), 300);
}

// The pins of the toggle path and their nodes in the run that waves_r2_s10.txt comes from.
const std::map<std::string, std::string> kNodes = {{"clk_ff", "w2_0"}, {"_2_:CLK", "w2_5"}, {"_2_:GCLK", "w1_0"},
                                                   {"_6_:CLK", "w1_5"}, {"_6_:QN", "w0_0"}, {"_6_:D", "w0_3"}};
const std::vector<std::string> kOutputs = {"_2_:GCLK", "_6_:QN"};

audit::EdgeLevels half_of_vdd() { return {0.35, 0.35, 0.35, 0.35}; }

audit::Pairing toggle_pairing(const std::string& event) {
  audit::Pairing p;
  p.file = "pairing.csv";
  p.event_of[kToggle] = {event, 2};
  return p;
}

audit::PinArrival arrival(double error_pct, const std::string& pin = "u1/QN") {
  audit::PinArrival a;
  a.path = "p";
  a.pin = pin;
  a.spice_ps = 100;
  a.sta_ps = 100 * (1 + error_pct / 100);
  a.error_pct = error_pct;
  return a;
}

}  // namespace

TEST(Paths, ReadsOpenStasListing) {
  const auto paths = audit::read_sta_paths(sta_log(), "paths_s10.log");
  ASSERT_EQ(paths.size(), 34u);
  const auto p = toggle_path();
  EXPECT_EQ(p.startpoint, "_6_");
  EXPECT_EQ(p.endpoint, "_6_/D");
  EXPECT_EQ(p.line, 304);
  ASSERT_EQ(p.pins.size(), 6u);
  EXPECT_DOUBLE_EQ(p.pins[1].arrival_ps, 1.2339);
  EXPECT_DOUBLE_EQ(p.pins[4].arrival_ps, 109.2580);
  EXPECT_FALSE(p.pins[5].rise);
  for (const auto& q : paths) EXPECT_GE(q.pins.size(), 2u) << q.signature();
}

TEST(Paths, RefusesALogItCannotRead) {
  const std::string log = sta_log();
  EXPECT_EQ(refused_at(replaced(log, "tla_paths\n", "Warning: paths_block.spef line 3, pin not found.\ntla_paths\n")), 9);
  EXPECT_EQ(refused_at(replaced(log, "Found 0 partially", "Found 2 partially")), 8);
  EXPECT_EQ(refused_at(replaced(log, "Found 0 partially unannotated drivers.\n", "")), 8);
  EXPECT_EQ(refused_at(replaced(log, "   0.7324  500.7324 v _5_/CLK", "   0.0000  500.0000   time given to startpoint\n   0.7324  500.7324 v _5_/CLK")), 18);
  EXPECT_EQ(refused_at(replaced(log, "   0.7324  500.7324 v _5_/CLK (DFFLQx4_ASAP7_75t_R)", "   0.7324  500.7324 v _5_/CLK DFFLQx4")), 18);
  EXPECT_EQ(refused_at(replaced(log, "v clk_ff (in)", "v clk_ff (DFFLQx4_ASAP7_75t_R)")), 17);
  EXPECT_EQ(refused_at(replaced(log, "Path Type: max", "Path Type: min")), 13);
  EXPECT_EQ(refused_at(replaced(log, "(Path is unconstrained)", "         500.0000   data required time")), 23);
  EXPECT_GT(refused_at(replaced(log, "tla_end", "")), 0);
  EXPECT_EQ(refused_at(replaced(log, "tla_paths\n", "")), static_cast<long>(std::count(log.begin(), log.end(), '\n')) - 1);
}

TEST(Paths, PairingCoversTheListingAndTheSpecRowsItsFullCount) {
  const auto pairing = audit::read_pairing(cases("designs/paths_block.pairing.csv"));
  const auto paths = audit::read_sta_paths(sta_log(), "paths_s10.log");
  std::set<std::string> listed;
  int pins = 0;
  for (const auto& p : paths) {
    listed.insert(p.signature());
    EXPECT_TRUE(pairing.event_of.count(p.signature())) << p.signature();
    pins += static_cast<int>(p.pins.size()) - 1;
  }
  for (const auto& [key, value] : pairing.event_of) EXPECT_TRUE(listed.count(key)) << key;
  EXPECT_EQ(pairing.event_of.size(), 34u);
  EXPECT_EQ(pins, 90);

  // signoff/paths.toml holds both slews' counts
  const std::string toml = read_text_file(test::source_dir() + "/signoff/paths.toml");
  std::smatch m;
  ASSERT_TRUE(std::regex_search(toml, m, std::regex(R"(figure = "paths\.timed_paths"\nmin = (\d+))")));
  EXPECT_EQ(std::stoi(m[1]), 2 * 34);
  ASSERT_TRUE(std::regex_search(toml, m, std::regex(R"(figure = "paths\.timed_pins"\nmin = (\d+))")));
  EXPECT_EQ(std::stoi(m[1]), 2 * pins);
}

TEST(Paths, FirstCrossingInItsWindow) {
  const std::vector<double> t = {0, 1, 2, 3, 4, 5};
  const std::vector<double> v = {0, 0.2, 0.5, 0.7, 0.3, 0.1};
  EXPECT_NEAR(*audit::first_crossing(t, v, 0.35, true, 0, 10), 1.5, 1e-12);
  EXPECT_NEAR(*audit::first_crossing(t, v, 0.35, false, 0, 10), 3.875, 1e-12);
  EXPECT_FALSE(audit::first_crossing(t, v, 0.35, true, 1.6, 10));
  EXPECT_FALSE(audit::first_crossing(t, v, 0.35, false, 0, 3.8));
  EXPECT_FALSE(audit::first_crossing(t, v, 0.8, true, 0, 10));
}

TEST(Paths, PairingAtOnePathAgainstAHandReadingOfTheWaveform) {
  const auto waves = audit::read_waves(read_text_file(cases("paths/waves_r2_s10.txt")), "waves_r2_s10.txt");
  const auto c = audit::compare_paths({toggle_path()}, toggle_pairing("R2"), stimulus(), waves, kNodes, kOutputs, half_of_vdd());
  EXPECT_TRUE(c.missing.empty());
  EXPECT_TRUE(c.unpaired.empty());
  EXPECT_EQ(c.paths, 1);
  ASSERT_EQ(c.arrivals.size(), 5u);

  // Read by hand from waves_r2_s10.txt, between the two rows around 0.35 V. clk_ff: 0.322 V at 2505.75 ps and
  // 0.35 V at 2506.25 ps, so it crosses at 2506.25 ps. _2_/CLK: 0.3223927 and 0.3500915 V at 2507.25 and
  // 2507.75 ps, 2507.25 + 0.5 x 0.0276073 / 0.0276989 = 2507.7483 ps, 1.4983 ps after clk_ff. _2_/GCLK:
  // 0.3480031 and 0.3618690 V at 2531.75 and 2532.25 ps, 2531.8220 ps. _6_/CLK: 0.3418871 and 0.3554507 V at
  // 2534.25 and 2534.75 ps, 2534.5491 ps. _6_/QN falls from 0.3546399 to 0.3467755 V over 2614.75 to
  // 2615.25 ps, 2615.0450 ps. _6_/D falls from 0.3501503 to 0.3423741 V over 2615.75 to 2616.25 ps, 2615.7597 ps.
  const double hand[] = {1.4983, 25.5720, 28.2991, 108.7950, 109.5097};
  const double sta[] = {1.2339, 26.6216, 29.3545, 109.2580, 109.9791};
  for (int k = 0; k < 5; ++k) {
    EXPECT_NEAR(c.arrivals[k].spice_ps, hand[k], 1e-4) << c.arrivals[k].pin;
    EXPECT_NEAR(c.arrivals[k].sta_ps, sta[k], 1e-9) << c.arrivals[k].pin;
    EXPECT_NEAR(c.arrivals[k].error_pct, (sta[k] - c.arrivals[k].spice_ps) / c.arrivals[k].spice_ps * 100, 1e-9);
  }
  EXPECT_EQ(c.arrivals[4].pin, "_6_/D");
}

TEST(Paths, APathWhoseEdgeNgspiceDidNotMakeFails) {
  // _6_/D held high: the toggle flip-flop's D never falls in R2's window.
  std::string text = read_text_file(cases("paths/waves_r2_s10.txt"));
  std::istringstream in(text);
  std::string out, line;
  for (bool header = true; std::getline(in, line); header = false) {
    if (!header) line = line.substr(0, line.rfind(' ') + 1) + "7.0e-01";
    out += line + "\n";
  }
  const auto held = audit::read_waves(out, "held.txt");
  auto c = audit::compare_paths({toggle_path()}, toggle_pairing("R2"), stimulus(), held, kNodes, kOutputs, half_of_vdd());
  ASSERT_EQ(c.missing.size(), 1u);
  EXPECT_NE(c.missing[0].find("no falling edge at _6_/D"), std::string::npos) << c.missing[0];

  // Paired with the wrong event, no pin of the path moves in its window: R3's window is not in the rows at all.
  const auto waves = audit::read_waves(text, "waves_r2_s10.txt");
  c = audit::compare_paths({toggle_path()}, toggle_pairing("R3"), stimulus(), waves, kNodes, kOutputs, half_of_vdd());
  ASSERT_EQ(c.missing.size(), 1u);
  EXPECT_NE(c.missing[0].find("no edge at its port clk_ff"), std::string::npos) << c.missing[0];

  // An event that moves another port, or the same port the other way, is refused
  EXPECT_THROW(audit::compare_paths({toggle_path()}, toggle_pairing("d_rise"), stimulus(), waves, kNodes, kOutputs, half_of_vdd()),
               InputError);
  EXPECT_THROW(audit::compare_paths({toggle_path()}, toggle_pairing("F2"), stimulus(), waves, kNodes, kOutputs, half_of_vdd()),
               InputError);
}

TEST(Paths, UnpairedPathsAndRowsOpenStaDidNotList) {
  const auto waves = audit::read_waves(read_text_file(cases("paths/waves_r2_s10.txt")), "waves_r2_s10.txt");
  auto pairing = toggle_pairing("R2");
  pairing.event_of["clk_ff^ _5_/CLK^"] = {"R2", 3};
  auto c = audit::compare_paths({toggle_path()}, pairing, stimulus(), waves, kNodes, kOutputs, half_of_vdd());
  ASSERT_EQ(c.unpaired.size(), 1u);
  EXPECT_NE(c.unpaired[0].find("OpenSTA did not list path clk_ff^ _5_/CLK^"), std::string::npos);

  audit::Pairing none;
  none.file = "pairing.csv";
  c = audit::compare_paths({toggle_path()}, none, stimulus(), waves, kNodes, kOutputs, half_of_vdd());
  ASSERT_EQ(c.unpaired.size(), 1u);
  EXPECT_EQ(c.paths, 0);
  EXPECT_TRUE(c.arrivals.empty());
}

TEST(Paths, TheTenPercentLimitJustInsideAndJustPast) {
  EXPECT_TRUE(audit::judge({arrival(9.999)}, 1, 10).misses.empty());
  EXPECT_TRUE(audit::judge({arrival(-9.999)}, 1, 10).misses.empty());
  EXPECT_EQ(audit::judge({arrival(10.001)}, 1, 10).misses.size(), 1u);
  EXPECT_EQ(audit::judge({arrival(-10.001)}, 1, 10).misses.size(), 1u);
  EXPECT_TRUE(audit::judge({arrival(10)}, 1, 10).misses.empty());

  // An arrival that ngspice does not measure above zero is a miss, not a pass
  auto zero = arrival(0);
  zero.spice_ps = 0;
  zero.error_pct = std::nan("");
  EXPECT_EQ(audit::judge({zero}, 1, 10).misses.size(), 1u);
}

TEST(Paths, TheWorstPinIsPickedInEitherOrder) {
  for (const auto& pair : {std::vector<audit::PinArrival>{arrival(12, "a"), arrival(-8, "b")},
                           std::vector<audit::PinArrival>{arrival(-8, "b"), arrival(12, "a")}}) {
    const auto g = audit::judge(pair, 2, 10);
    EXPECT_DOUBLE_EQ(g.worst_pct, 12);
    EXPECT_EQ(g.worst->pin, "a");
    EXPECT_EQ(g.misses.size(), 1u);
    EXPECT_EQ(g.pins, 2);
    EXPECT_EQ(g.paths, 2);
  }
  for (const auto& pair : {std::vector<audit::PinArrival>{arrival(-12, "a"), arrival(8, "b")},
                           std::vector<audit::PinArrival>{arrival(8, "b"), arrival(-12, "a")}}) {
    const auto g = audit::judge(pair, 2, 10);
    EXPECT_DOUBLE_EQ(g.worst_pct, -12);
    EXPECT_EQ(g.worst->pin, "a");
  }
}

TEST(Paths, StimulusOfTheDesign) {
  const auto s = stimulus();
  EXPECT_EQ(s.events.size(), 16u);
  EXPECT_EQ(s.port_level.size(), 4u);
  EXPECT_EQ(s.state.size(), 7u);
  EXPECT_DOUBLE_EQ(s.window_end_ps(s.event("R2")), 3000);
  EXPECT_DOUBLE_EQ(s.window_end_ps(s.event("F2")), 3250);
  EXPECT_DOUBLE_EQ(s.window_end_ps(s.event("F5")), 6300);
  EXPECT_TRUE(s.state.at("_5_"));
}

TEST(Paths, RefusesAGarbledStimulus) {
  const std::string dir = test::temp_dir("stimulus");
  const std::string state = test::write_temp(dir, "s.csv", "kind,name,level\nport,clk,0\nport,d,1\ninstance,u1,0\n");
  const auto refused = [&](const std::string& events, const std::string& state_path) {
    try {
      audit::read_stimulus(test::write_temp(dir, "e.csv", "event,time_ps,edge,ports\n" + events), state_path, 100);
    } catch (const InputError&) {
      return true;
    }
    return false;
  };
  EXPECT_FALSE(refused("a,100,rise,clk\nb,200,fall,clk d\n", state));
  EXPECT_TRUE(refused("a,100,rise,clk\nb,100,fall,d\n", state));       // one time
  EXPECT_TRUE(refused("a,100,rise,clk\nb,200,rise,clk\n", state));     // to the level it holds
  EXPECT_TRUE(refused("a,100,rise,d\n", state));                       // d starts high
  EXPECT_TRUE(refused("a,100,up,clk\n", state));                       // no such edge
  EXPECT_TRUE(refused("a,100,rise,ena\n", state));                     // no start level
  EXPECT_TRUE(refused("a,100,rise,clk\na,200,fall,clk\n", state));     // named twice
  EXPECT_TRUE(refused("a,100,rise,clk\n", test::write_temp(dir, "bad.csv", "kind,name,level\nport,clk,2\n")));
  EXPECT_TRUE(refused("a,100,rise,clk\n", test::write_temp(dir, "twice.csv", "kind,name,level\nport,clk,0\nport,clk,0\n")));
}
