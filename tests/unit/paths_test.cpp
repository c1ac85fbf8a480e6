// Tests of the timed-path gate
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <regex>
#include <set>

#include "paths/netlist.hpp"
#include "paths/paths.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

using namespace tla;
using test::replaced;

namespace {

std::string sta_log() { return read_text_file(test::cases("paths/paths_s10.log")); }

std::string drives_log() { return read_text_file(test::cases("paths/drives_s10.log")); }

std::vector<paths::Drive> drives() { return paths::read_drives(test::cases("designs/paths_block.drive.csv")); }

long refused_at(const std::string& text) {
  try {
    paths::read_sta_paths(text, "paths.log");
  } catch (const InputError& e) {
    return e.line();
  }
  return -1;
}

const char* kToggle = "clk_ff^ _2_/CLK^ _2_/GCLK^ _6_/CLK^ _6_/QNv _6_/Dv";

paths::StaPath path_of(const std::vector<paths::StaPath>& paths, const std::string& signature) {
  for (const auto& p : paths)
    if (p.signature() == signature) return p;
  ADD_FAILURE() << "no path " << signature << " in the log";
  return {};
}

// The toggle path with the zero-load delay of clk_ff's driving cell from drives_s10.log.
paths::StaPath toggle_path() {
  std::vector<paths::StaPath> paths = {path_of(paths::read_sta_paths(sta_log(), "paths_s10.log"), kToggle)};
  paths::add_drive_delays(paths, paths::read_drive_delays(drives_log(), "drives_s10.log", drives(), 10));
  return paths[0];
}

paths::Stimulus stimulus() {
  return paths::read_stimulus(test::cases("designs/paths_block.events.csv"), test::cases("designs/paths_block.state.csv"), 300);
}

// The pins of the toggle path and their nodes in the run that waves_r2_s10.txt comes from, and the ramp that
// drives clk_ff's driving cell.
const std::map<std::string, std::string> kNodes = {{"clk_ff", "w2_0"}, {"_2_:CLK", "w2_5"}, {"_2_:GCLK", "w1_0"},
                                                   {"_6_:CLK", "w1_5"}, {"_6_:QN", "w0_0"}, {"_6_:D", "w0_3"}};
const std::map<std::string, std::string> kSources = {{"clk_ff", "source_clk_ff"}};
const std::vector<std::string> kOutputs = {"_2_:GCLK", "_6_:QN"};

paths::EdgeLevels half_of_vdd() { return {0.35, 0.35, 0.35, 0.35}; }

paths::Pairing toggle_pairing(const std::string& event) {
  paths::Pairing p;
  p.file = "pairing.csv";
  p.event_of[kToggle] = {event, 2};
  return p;
}

paths::PinArrival arrival(double error_pct, const std::string& pin = "u1/QN") {
  paths::PinArrival a;
  a.path = "p";
  a.pin = pin;
  a.spice_ps = 100;
  a.sta_ps = 100 * (1 + error_pct / 100);
  a.error_pct = error_pct;
  return a;
}

}  // namespace

TEST(Paths, ReadsOpenStasListing) {
  const auto paths = paths::read_sta_paths(sta_log(), "paths_s10.log");
  ASSERT_EQ(paths.size(), 34u);
  const auto p = path_of(paths, kToggle);
  EXPECT_EQ(p.startpoint, "_6_");
  EXPECT_EQ(p.endpoint, "_6_/D");
  EXPECT_EQ(p.line, 304);
  ASSERT_EQ(p.pins.size(), 6u);
  EXPECT_DOUBLE_EQ(p.pins[1].arrival_ps, 13.7728);
  EXPECT_NEAR(p.pins[4].arrival_ps, 126.2827, 1e-9);
  EXPECT_FALSE(p.pins[5].rise);
  for (const auto& q : paths) EXPECT_GE(q.pins.size(), 2u) << q.signature();
}

TEST(Paths, ThePortsArrivalIsTakenFromThePathStart) {
  const auto paths = paths::read_sta_paths(sta_log(), "paths_s10.log");

  // A clock port: the falling edge at 500 ps, then the driving cell's delay to _5_/CLK
  auto p = path_of(paths, "clk_ffv _5_/CLKv _5_/Q^ q_neg^");
  EXPECT_NEAR(p.start_ps, 500, 1e-9);
  EXPECT_NEAR(p.pins[0].arrival_ps, 11.2860, 1e-9);
  EXPECT_NEAR(p.pins[1].arrival_ps, 11.2860, 1e-9);
  EXPECT_NEAR(p.pins[3].arrival_ps, 103.2490, 1e-9);

  // The rising edge at 0 ps
  p = path_of(paths, kToggle);
  EXPECT_NEAR(p.start_ps, 0, 1e-9);
  EXPECT_NEAR(p.pins[0].arrival_ps, 13.7728, 1e-9);

  // A data port: the clock edge plus the input external delay, which the line above the port gives
  p = path_of(paths, "d^ _7_/D^");
  EXPECT_NEAR(p.start_ps, 500, 1e-9);
  EXPECT_NEAR(p.pins[0].arrival_ps, 9.7183, 1e-9);
  EXPECT_NEAR(p.pins[1].arrival_ps, 9.7183, 1e-9);

  // A port whose time less its delay is not the start that the line above it gives is refused
  EXPECT_EQ(refused_at(replaced(sta_log(), "   9.7183  509.7183 ^ d (in)", "   9.7183  510.7183 ^ d (in)")), 206);
  EXPECT_EQ(refused_at(replaced(sta_log(), "   9.7183  509.7183 ^ d (in)", "   9.7183  509.7186 ^ d (in)")), 206);
  EXPECT_EQ(refused_at(replaced(sta_log(), "   9.7183  509.7183 ^ d (in)", "   9.7183  509.7184 ^ d (in)")), -1);
}

TEST(Paths, RefusesALogItCannotRead) {
  const std::string log = sta_log();
  EXPECT_EQ(refused_at(replaced(log, "tla_paths\n", "Warning: paths_block.spef line 3, pin not found.\ntla_paths\n")), 9);
  EXPECT_EQ(refused_at(replaced(log, "Found 0 partially", "Found 2 partially")), 8);
  EXPECT_EQ(refused_at(replaced(log, "Found 0 partially unannotated drivers.\n", "")), 8);
  EXPECT_EQ(refused_at(replaced(log, "   0.0000  511.2860 v _5_/CLK", "   0.0000  511.2860   time given to startpoint\n   0.0000  511.2860 v _5_/CLK")), 18);
  EXPECT_EQ(refused_at(replaced(log, "   0.0000  511.2860 v _5_/CLK (DFFLQx4_ASAP7_75t_R)", "   0.0000  511.2860 v _5_/CLK DFFLQx4")), 18);
  EXPECT_EQ(refused_at(replaced(log, "v clk_ff (in)", "v clk_ff (DFFLQx4_ASAP7_75t_R)")), 17);
  EXPECT_EQ(refused_at(replaced(log, "  11.2860  511.2860 v clk_ff (in)", "  11.28x0  511.2860 v clk_ff (in)")), 17);
  EXPECT_EQ(refused_at(replaced(log, "   0.0000  511.2860 v _5_/CLK", "   0.0000  500.0000 clock clk (fall edge)\n   0.0000  511.2860 v _5_/CLK")), 18);
  EXPECT_EQ(refused_at(replaced(log, "Path Type: max", "Path Type: min")), 13);
  EXPECT_EQ(refused_at(replaced(log, "(Path is unconstrained)", "         500.0000   data required time")), 23);
  EXPECT_GT(refused_at(replaced(log, "tla_end", "")), 0);
  EXPECT_EQ(refused_at(replaced(log, "tla_paths\n", "")), static_cast<long>(std::count(log.begin(), log.end(), '\n')) - 1);
}

TEST(Paths, PairingCoversTheListingAndTheSpecRowsItsFullCount) {
  const auto pairing = paths::read_pairing(test::cases("designs/paths_block.pairing.csv"));
  const auto paths = paths::read_sta_paths(sta_log(), "paths_s10.log");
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
  EXPECT_NEAR(*paths::first_crossing(t, v, 0.35, true, 0, 10), 1.5, 1e-12);
  EXPECT_NEAR(*paths::first_crossing(t, v, 0.35, false, 0, 10), 3.875, 1e-12);
  EXPECT_FALSE(paths::first_crossing(t, v, 0.35, true, 1.6, 10));
  EXPECT_FALSE(paths::first_crossing(t, v, 0.35, false, 0, 3.8));
  EXPECT_FALSE(paths::first_crossing(t, v, 0.8, true, 0, 10));
}

TEST(Paths, PairingAtOnePathAgainstAHandReadingOfTheWaveform) {
  const auto waves = paths::read_waves(read_text_file(test::cases("paths/waves_r2_s10.txt")), "waves_r2_s10.txt");
  const auto c = paths::compare_paths({toggle_path()}, toggle_pairing("R2"), stimulus(), waves, kNodes, kSources, kOutputs, half_of_vdd());
  EXPECT_TRUE(c.missing.empty());
  EXPECT_TRUE(c.unpaired.empty());
  EXPECT_EQ(c.paths, 1);
  ASSERT_EQ(c.arrivals.size(), 5u);

  // A hand reading of waves_r2_s10.txt, between the two rows around 0.35 V. The ramp of clk_ff's driving cell:
  // 0.322 V at 2505.75 ps and 0.35 V at 2506.25 ps, so it crosses at 2506.25 ps. _2_/CLK: 0.3448321 and
  // 0.3573203 V at 2533.25 and 2533.75 ps, 2533.25 + 0.5 x 0.0051679 / 0.0124882 = 2533.4569 ps, 27.2069 ps
  // after the ramp. _2_/GCLK: 0.3493838 and 0.3630366 V at 2563.25 and 2563.75 ps, 2563.2726 ps. _6_/CLK:
  // 0.3435817 and 0.3569187 V at 2565.75 and 2566.25 ps, 2565.9906 ps. _6_/QN falls from 0.3544789 to
  // 0.3466142 V over 2646.25 to 2646.75 ps, 2646.5347 ps. _6_/D falls from 0.3577588 to 0.3499911 V over
  // 2646.75 to 2647.25 ps, 2647.2494 ps.
  const double hand[] = {27.2069, 57.0226, 59.7406, 140.2847, 140.9994};

  // OpenSTA: each arrival after the rising edge at 0 ps, plus ICGx3's CLK to GCLK rise at zero load, 14.7281 ps
  const double sta[] = {13.7728 + 14.7281, 43.5805 + 14.7281, 46.3150 + 14.7281, 126.2827 + 14.7281, 127.0039 + 14.7281};
  for (int k = 0; k < 5; ++k) {
    EXPECT_NEAR(c.arrivals[k].spice_ps, hand[k], 1e-4) << c.arrivals[k].pin;
    EXPECT_NEAR(c.arrivals[k].sta_ps, sta[k], 1e-9) << c.arrivals[k].pin;
    EXPECT_NEAR(c.arrivals[k].error_pct, (sta[k] - c.arrivals[k].spice_ps) / c.arrivals[k].spice_ps * 100, 1e-9);
  }
  EXPECT_EQ(c.arrivals[4].pin, "_6_/D");

  // A port whose source the deck does not name is refused
  EXPECT_THROW(paths::compare_paths({toggle_path()}, toggle_pairing("R2"), stimulus(), waves, kNodes, {}, kOutputs, half_of_vdd()), InputError);
}

TEST(Paths, APathWhoseEdgeNgspiceDidNotMakeFails) {
  // _6_/D held high: the toggle flip-flop's D never falls in R2's window.
  std::string text = read_text_file(test::cases("paths/waves_r2_s10.txt"));
  std::istringstream in(text);
  std::string out, line;
  for (bool header = true; std::getline(in, line); header = false) {
    if (!header) line = line.substr(0, line.rfind(' ') + 1) + "7.0e-01";
    out += line + "\n";
  }
  const auto held = paths::read_waves(out, "held.txt");
  auto c = paths::compare_paths({toggle_path()}, toggle_pairing("R2"), stimulus(), held, kNodes, kSources, kOutputs, half_of_vdd());
  ASSERT_EQ(c.missing.size(), 1u);
  EXPECT_NE(c.missing[0].find("no falling edge at _6_/D"), std::string::npos) << c.missing[0];

  // The ramp of clk_ff's driving cell held low: the path has no launch to be measured from
  std::istringstream again(text);
  out.clear();
  for (bool header = true; std::getline(again, line); header = false) {
    if (!header) line = line.substr(0, line.find(' ') + 1) + "0.0" + line.substr(line.find(' ', line.find(' ') + 1));
    out += line + "\n";
  }
  c = paths::compare_paths({toggle_path()}, toggle_pairing("R2"), stimulus(), paths::read_waves(out, "low.txt"), kNodes, kSources, kOutputs,
                           half_of_vdd());
  ASSERT_EQ(c.missing.size(), 1u);
  EXPECT_NE(c.missing[0].find("no edge at the source of its port clk_ff"), std::string::npos) << c.missing[0];
  EXPECT_TRUE(c.arrivals.empty());

  // Paired with the wrong event, no pin of the path moves in its window: R3's window is not in the rows at all.
  const auto waves = paths::read_waves(text, "waves_r2_s10.txt");
  c = paths::compare_paths({toggle_path()}, toggle_pairing("R3"), stimulus(), waves, kNodes, kSources, kOutputs, half_of_vdd());
  ASSERT_EQ(c.missing.size(), 1u);
  EXPECT_NE(c.missing[0].find("no edge at the source of its port clk_ff"), std::string::npos) << c.missing[0];

  // An event that moves another port, or the same port the other way, is refused
  EXPECT_THROW(paths::compare_paths({toggle_path()}, toggle_pairing("d_rise"), stimulus(), waves, kNodes, kSources, kOutputs, half_of_vdd()),
               InputError);
  EXPECT_THROW(paths::compare_paths({toggle_path()}, toggle_pairing("F2"), stimulus(), waves, kNodes, kSources, kOutputs, half_of_vdd()),
               InputError);
}

TEST(Paths, UnpairedPathsAndRowsOpenStaDidNotList) {
  const auto waves = paths::read_waves(read_text_file(test::cases("paths/waves_r2_s10.txt")), "waves_r2_s10.txt");
  auto pairing = toggle_pairing("R2");
  pairing.event_of["clk_ff^ _5_/CLK^"] = {"R2", 3};
  auto c = paths::compare_paths({toggle_path()}, pairing, stimulus(), waves, kNodes, kSources, kOutputs, half_of_vdd());
  ASSERT_EQ(c.unpaired.size(), 1u);
  EXPECT_NE(c.unpaired[0].find("OpenSTA did not list path clk_ff^ _5_/CLK^"), std::string::npos);

  paths::Pairing none;
  none.file = "pairing.csv";
  c = paths::compare_paths({toggle_path()}, none, stimulus(), waves, kNodes, kSources, kOutputs, half_of_vdd());
  ASSERT_EQ(c.unpaired.size(), 1u);
  EXPECT_EQ(c.paths, 0);
  EXPECT_TRUE(c.arrivals.empty());
}

TEST(Paths, TheTenPercentLimitJustInsideAndJustPast) {
  EXPECT_TRUE(paths::judge({arrival(9.999)}, 1, 10).misses.empty());
  EXPECT_TRUE(paths::judge({arrival(-9.999)}, 1, 10).misses.empty());
  EXPECT_EQ(paths::judge({arrival(10.001)}, 1, 10).misses.size(), 1u);
  EXPECT_EQ(paths::judge({arrival(-10.001)}, 1, 10).misses.size(), 1u);
  EXPECT_TRUE(paths::judge({arrival(10)}, 1, 10).misses.empty());

  // An arrival that ngspice does not measure above zero is a miss, not a pass
  auto zero = arrival(0);
  zero.spice_ps = 0;
  zero.error_pct = std::nan("");
  EXPECT_EQ(paths::judge({zero}, 1, 10).misses.size(), 1u);
  // Just above zero is measured: a 0.5 ps arrival 4% late passes
  auto small = arrival(4);
  small.spice_ps = 0.5;
  small.sta_ps = 0.52;
  EXPECT_TRUE(paths::judge({small}, 1, 10).misses.empty());
  small.spice_ps = -0.5;
  EXPECT_EQ(paths::judge({small}, 1, 10).misses.size(), 1u);
}

// A garbled time or value of the waveform file is named with its line.
TEST(Paths, RefusesAGarbledWaveformAtItsLine) {
  const std::string text = read_text_file(test::cases("paths/waves_r2_s10.txt"));
  const auto message = [&](const std::string& from, const std::string& to) {
    try {
      paths::read_waves(replaced(text, from, to), "waves.txt");
    } catch (const InputError& e) {
      EXPECT_EQ(e.line(), 2) << e.what();
      return std::string(e.what());
    }
    return std::string("read");
  };
  EXPECT_NE(message("2.499750000000e-09 0.0", "2.4997o0000000e-09 0.0").find("garbled time '2.4997o0000000e-09'"), std::string::npos);
  EXPECT_NE(message("2.499750000000e-09 0.000000000000e+00", "2.499750000000e-09 0.0000000x0000e+00").find("garbled value '0.0000000x0000e+00'"),
            std::string::npos);
}

TEST(Paths, TheTenPercentLimitFromTheSourceJustInsideAndJustPast) {
  // One pin, _2_/CLK, after the ramp of clk_ff's driving cell; OpenSTA's arrival set through the zero-load delay
  const auto waves = paths::read_waves(read_text_file(test::cases("paths/waves_r2_s10.txt")), "waves_r2_s10.txt");
  paths::StaPath p;
  p.startpoint = "clk_ff";
  p.endpoint = "_2_/CLK";
  p.pins = {{"clk_ff", true, 13.7728}, {"_2_/CLK", true, 13.7728}};
  paths::Pairing pairing;
  pairing.file = "pairing.csv";
  pairing.event_of["clk_ff^ _2_/CLK^"] = {"R2", 2};
  const auto gate_at = [&](double factor) {
    const auto first = paths::compare_paths({p}, pairing, stimulus(), waves, kNodes, kSources, kOutputs, half_of_vdd());
    auto q = p;
    q.drive_ps = first.arrivals.at(0).spice_ps * factor - 13.7728;
    const auto c = paths::compare_paths({q}, pairing, stimulus(), waves, kNodes, kSources, kOutputs, half_of_vdd());
    return paths::judge(c.arrivals, c.paths, 10);
  };
  EXPECT_TRUE(gate_at(1.09999).misses.empty());
  EXPECT_TRUE(gate_at(0.90001).misses.empty());
  EXPECT_EQ(gate_at(1.10001).misses.size(), 1u);
  EXPECT_EQ(gate_at(0.89999).misses.size(), 1u);
  EXPECT_NEAR(gate_at(1.10001).worst_pct, 10.001, 1e-6);
  EXPECT_EQ(gate_at(1).pins, 1);
}

TEST(Paths, TheWorstPinIsPickedInEitherOrder) {
  for (const auto& pair : {std::vector<paths::PinArrival>{arrival(12, "a"), arrival(-8, "b")},
                           std::vector<paths::PinArrival>{arrival(-8, "b"), arrival(12, "a")}}) {
    const auto g = paths::judge(pair, 2, 10);
    EXPECT_DOUBLE_EQ(g.worst_pct, 12);
    EXPECT_EQ(g.worst->pin, "a");
    EXPECT_EQ(g.misses.size(), 1u);
    EXPECT_EQ(g.pins, 2);
    EXPECT_EQ(g.paths, 2);
  }
  for (const auto& pair : {std::vector<paths::PinArrival>{arrival(-12, "a"), arrival(8, "b")},
                           std::vector<paths::PinArrival>{arrival(8, "b"), arrival(-12, "a")}}) {
    const auto g = paths::judge(pair, 2, 10);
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

// Each pin's fan-in of ports in the mapped design, through the feedback of the toggle flip-flop and the latch pair
TEST(Paths, FaninPortsOfTheMappedDesign) {
  const std::string path = test::cases("paths/paths_block_mapped.v");
  const auto fanin = paths::fanin_ports(paths::read_netlist(read_text_file(path), path), test::catalogue());
  using Ports = std::set<std::string>;
  EXPECT_EQ(fanin.at("clk_ff"), (Ports{"clk_ff"}));
  EXPECT_EQ(fanin.at("_2_/GCLK"), (Ports{"clk_ff", "ena"}));
  EXPECT_EQ(fanin.at("_6_/QN"), (Ports{"clk_ff", "ena"}));
  EXPECT_EQ(fanin.at("_5_/CLK"), (Ports{"clk_ff"}));
  EXPECT_EQ(fanin.at("q_neg"), (Ports{"clk_ff", "ena"}));
  EXPECT_EQ(fanin.at("q_pair"), (Ports{"clk_ff", "ena"}));
  EXPECT_EQ(fanin.at("_7_/Q"), (Ports{"clk_lat", "d"}));
  EXPECT_EQ(fanin.at("q_scan"), (Ports{"clk_ff", "clk_lat", "d"}));
  EXPECT_FALSE(fanin.count("scan/SE"));
}

// A pin's window ends at the next event that moves a port of its fan-in, and at the end without one
TEST(Paths, APinWindowEndsAtTheNextEventOfItsFanin) {
  const auto s = stimulus();
  EXPECT_DOUBLE_EQ(s.window_end_ps(s.event("F3"), {"clk_ff", "ena"}), 4500);
  EXPECT_DOUBLE_EQ(s.window_end_ps(s.event("F3"), {"clk_ff", "d"}), 4250);
  EXPECT_DOUBLE_EQ(s.window_end_ps(s.event("F3")), 4250);
  EXPECT_DOUBLE_EQ(s.window_end_ps(s.event("R5"), {"ena"}), 6300);
  EXPECT_DOUBLE_EQ(s.window_end_ps(s.event("F1"), {"ena"}), 2250);
  EXPECT_DOUBLE_EQ(s.window_end_ps(s.event("F1"), {}), 6300);

  // The toggle path's pins lie in clk_ff's fan-out, and the hand-read arrivals stay as they were
  const auto waves = paths::read_waves(read_text_file(test::cases("paths/waves_r2_s10.txt")), "waves_r2_s10.txt");
  const std::string mapped = test::cases("paths/paths_block_mapped.v");
  const auto fanin = paths::fanin_ports(paths::read_netlist(read_text_file(mapped), mapped), test::catalogue());
  const auto wide = paths::compare_paths({toggle_path()}, toggle_pairing("R2"), s, waves, kNodes, kSources, kOutputs, half_of_vdd(), &fanin);
  const auto narrow = paths::compare_paths({toggle_path()}, toggle_pairing("R2"), s, waves, kNodes, kSources, kOutputs, half_of_vdd());
  ASSERT_EQ(wide.arrivals.size(), narrow.arrivals.size());
  for (size_t k = 0; k < wide.arrivals.size(); ++k) EXPECT_EQ(wide.arrivals[k].spice_ps, narrow.arrivals[k].spice_ps);

  // A pin outside its port's fan-out is refused
  auto cut = fanin;
  cut["_6_/QN"] = {"ena"};
  EXPECT_THROW(paths::compare_paths({toggle_path()}, toggle_pairing("R2"), s, waves, kNodes, kSources, kOutputs, half_of_vdd(), &cut), InputError);
  cut.erase("_6_/QN");
  EXPECT_THROW(paths::compare_paths({toggle_path()}, toggle_pairing("R2"), s, waves, kNodes, kSources, kOutputs, half_of_vdd(), &cut), InputError);
}

TEST(Paths, RefusesAGarbledStimulus) {
  const std::string dir = test::temp_dir("stimulus");
  const std::string state = test::write_temp(dir, "s.csv", "kind,name,level\nport,clk,0\nport,d,1\ninstance,u1,0\n");
  const auto refused = [&](const std::string& events, const std::string& state_path) {
    try {
      paths::read_stimulus(test::write_temp(dir, "e.csv", "event,time_ps,edge,ports\n" + events), state_path, 100);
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

TEST(Paths, ReadsTheTestbenchDrives) {
  const auto d = drives();
  ASSERT_EQ(d.size(), 4u);
  EXPECT_EQ(d[0].port, "clk_ff");
  EXPECT_EQ(d[0].cell, "ICGx3_ASAP7_75t_R");
  EXPECT_EQ(d[0].from_pin, "CLK");
  EXPECT_EQ(d[0].to_pin, "GCLK");
  EXPECT_EQ(d[0].ties, (std::map<std::string, bool>{{"ENA", true}, {"SE", false}}));
  EXPECT_EQ(d[3].port, "d");
  EXPECT_EQ(d[3].ties, (std::map<std::string, bool>{{"CLK", true}}));

  const std::string dir = test::temp_dir("drives");
  const auto refused = [&](const std::string& rows) {
    try {
      paths::read_drives(test::write_temp(dir, "d.csv", "port,cell,from_pin,to_pin,ties\n" + rows));
    } catch (const InputError&) {
      return true;
    }
    return false;
  };
  EXPECT_FALSE(refused("d,DHLx2_ASAP7_75t_R,D,Q,CLK=1\n"));
  EXPECT_TRUE(refused(""));                                                              // no row
  EXPECT_TRUE(refused("d,DHLx2_ASAP7_75t_R,D,Q,CLK=1\nd,DHLx2_ASAP7_75t_R,D,Q,CLK=1\n"));  // driven twice
  EXPECT_TRUE(refused("d,DHLx2_ASAP7_75t_R,D,Q,CLK=2\n"));                              // no level
  EXPECT_TRUE(refused("d,DHLx2_ASAP7_75t_R,D,Q,CLK\n"));                                // no =
  EXPECT_TRUE(refused("d,DHLx2_ASAP7_75t_R,D,Q,CLK=1 CLK=0\n"));                        // tied twice
  EXPECT_TRUE(refused("d,DHLx2_ASAP7_75t_R,,Q,CLK=1\n"));                               // no from_pin
}

TEST(Paths, TheDrivingCellsUnloadedForOpenSta) {
  EXPECT_EQ(paths::drives_verilog(drives()),
            "// drives.v: written by tla paths run, one unloaded instance of each driving cell\n"
            "module tla_drives (clk_ff, clk_lat, ena, d);\n"
            "  input clk_ff;\n  input clk_lat;\n  input ena;\n  input d;\n"
            "  ICGx3_ASAP7_75t_R drive_clk_ff (.CLK(clk_ff), .ENA(1'b1), .SE(1'b0), .GCLK());\n"
            "  ICGx3_ASAP7_75t_R drive_clk_lat (.CLK(clk_lat), .ENA(1'b1), .SE(1'b0), .GCLK());\n"
            "  DHLx2_ASAP7_75t_R drive_ena (.D(ena), .CLK(1'b1), .Q());\n"
            "  DHLx2_ASAP7_75t_R drive_d (.D(d), .CLK(1'b1), .Q());\n"
            "endmodule\n");
}

TEST(Paths, ReadsTheDrivingCellsZeroLoadDelays) {
  const auto z = paths::read_drive_delays(drives_log(), "drives_s10.log", drives(), 10);
  ASSERT_EQ(z.size(), 4u);
  EXPECT_DOUBLE_EQ(z.at("clk_ff").rise_ps, 14.7281);
  EXPECT_DOUBLE_EQ(z.at("clk_ff").fall_ps, 14.9078);
  EXPECT_DOUBLE_EQ(z.at("d").rise_ps, 22.6373);
  EXPECT_DOUBLE_EQ(z.at("d").fall_ps, 27.4873);

  // Each path takes its port's edge: d falling, clk_ff rising
  auto paths = paths::read_sta_paths(sta_log(), "paths_s10.log");
  paths::add_drive_delays(paths, z);
  EXPECT_DOUBLE_EQ(path_of(paths, "dv _7_/Dv").drive_ps, 27.4873);
  EXPECT_DOUBLE_EQ(path_of(paths, "d^ _7_/D^").drive_ps, 22.6373);
  EXPECT_DOUBLE_EQ(path_of(paths, kToggle).drive_ps, 14.7281);
  EXPECT_DOUBLE_EQ(path_of(paths, "clk_latv _7_/CLKv").drive_ps, 14.9078);
  EXPECT_THROW(paths::add_drive_delays(paths, {}), InputError);
}

TEST(Paths, RefusesADriveLogItCannotRead) {
  const std::string log = drives_log();
  const auto refused = [&](const std::string& text, double slew = 10) {
    try {
      paths::read_drive_delays(text, "drives.log", drives(), slew);
    } catch (const InputError&) {
      return true;
    }
    return false;
  };
  EXPECT_FALSE(refused(log));
  EXPECT_TRUE(refused(log, 80));                                                                   // another slew
  EXPECT_TRUE(refused(replaced(log, "tla_end", "")));                                              // cut short
  EXPECT_TRUE(refused(replaced(log, "tla_drive d\n", "Warning: no pin drive_d/D.\ntla_drive d\n")));  // a warning
  EXPECT_TRUE(refused(replaced(log, "total_output_net_capacitance = 0.0000", "total_output_net_capacitance = 1.4400")));
  EXPECT_TRUE(refused(replaced(log, "Delay = 14.7281", "Delay = 14.72x1")));
  EXPECT_TRUE(refused(replaced(log, "Delay = 14.7281", "")));                                      // an arc without its delay
  EXPECT_TRUE(refused(replaced(log, "tla_drive ena", "tla_drive d")));                            // d twice, ena missing
  EXPECT_TRUE(refused(replaced(log, "CLK v -> GCLK v", "CLK v -> GCLK ^")));                      // not the same direction

  // Two arc lines in a row: the first has no delay, though the second makes the log whole again
  const std::string twice = replaced(log, "CLK ^ -> GCLK ^\n", "CLK ^ -> GCLK ^\nCLK ^ -> GCLK ^\n");
  try {
    paths::read_drive_delays(twice, "drives.log", drives(), 10);
    ADD_FAILURE() << "two arc lines in a row were read";
  } catch (const InputError& e) {
    EXPECT_EQ(e.line(), 1 + static_cast<long>(std::count(twice.begin(), twice.begin() + static_cast<long>(twice.find("CLK ^ -> GCLK ^")), '\n')) + 1);
    EXPECT_NE(std::string(e.what()).find("an arc without its delay"), std::string::npos) << e.what();
  }
}

// The measuring levels in volts: each threshold of its own edge at the supply, a hand calculation at 0.7 V.
TEST(Paths, EdgeLevelsFromTheThresholds) {
  chr::Thresholds th;
  th.vdd = 0.7;
  th.input_rise_pct = 40;
  th.input_fall_pct = 60;
  th.output_rise_pct = 30;
  th.output_fall_pct = 70;
  const auto levels = paths::edge_levels(th);
  EXPECT_DOUBLE_EQ(levels.input_rise_v, 0.28);
  EXPECT_DOUBLE_EQ(levels.input_fall_v, 0.42);
  EXPECT_DOUBLE_EQ(levels.output_rise_v, 0.21);
  EXPECT_DOUBLE_EQ(levels.output_fall_v, 0.49);
}
