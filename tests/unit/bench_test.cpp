// Tests of the read benchmark
#include <gtest/gtest.h>

#include "logs/sta_log.hpp"
#include "rc/bench.hpp"
#include "rc/elmore.hpp"
#include "rc/spef.hpp"
#include "report/markdown.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

using namespace tla;

TEST(Bench, TreesHaveTheirSizeAndFanOut) {
  const auto trees = rc::bench_trees(3, 40, 4, 1);
  ASSERT_EQ(trees.size(), 3u);
  for (const auto& t : trees) {
    ASSERT_EQ(t.nodes.size(), 40u);
    EXPECT_EQ(t.sinks().size(), 4u);
    const auto children = t.children();
    for (size_t k = 1; k < t.nodes.size(); ++k) {
      EXPECT_LT(t.nodes[k].parent, static_cast<int>(k));
      EXPECT_GE(t.nodes[k].parent, 0);
      EXPECT_EQ(t.nodes[k].is_sink, children[k].empty()) << t.name << " " << t.nodes[k].name;
    }
  }
  EXPECT_EQ(trees[2].nodes[0].name, "b2_in");
  EXPECT_THROW(rc::bench_trees(1, 8, 4, 1), std::invalid_argument);

  // One sink takes three nodes, the driver and two, and no sink is refused
  EXPECT_EQ(rc::bench_trees(1, 3, 1, 1).at(0).sinks().size(), 1u);
  EXPECT_THROW(rc::bench_trees(1, 2, 1, 1), std::invalid_argument);
  EXPECT_THROW(rc::bench_trees(1, 8, 0, 1), std::invalid_argument);
  EXPECT_EQ(rc::bench_trees(1, 9, 4, 1).at(0).sinks().size(), 4u);
}

TEST(Bench, ReadsWhatItWrote) {
  const auto trees = rc::bench_trees(5, 30, 3, 7);
  const std::string dir = test::temp_dir("bench");
  const std::string path = test::write_temp(dir, "b.spef", rc::write_spef(trees, "b"));
  const auto timing = rc::time_read_and_elmore(path);
  EXPECT_EQ(timing.nets, 5);
  EXPECT_EQ(timing.nodes, 150);
  EXPECT_EQ(timing.sinks, 15);
  double sum = 0;
  for (const auto& t : trees)
    for (const auto& d : rc::elmore(t)) sum += d.td_ps;
  EXPECT_NEAR(timing.td_sum_ps, sum, 1e-9 * sum);
  const std::string verilog = rc::bench_verilog("b", trees);
  EXPECT_NE(verilog.find("module b (b0_in, b0_s1, b0_s2, b0_s3, b1_in,"), std::string::npos);
  EXPECT_NE(verilog.find("  assign b4_s3 = b4;\n"), std::string::npos);
}

namespace {

const char* kStaLog =
    "OpenSTA 3.1.0\ntla_read_spef_seconds 4.25\nFound 0 unannotated drivers.\nFound 0 partially unannotated drivers.\ntla_end\n";

long sta_refused_at(const std::string& text) {
  try {
    logs::read_spef_seconds(text, "sta.log");
  } catch (const InputError& e) {
    return e.line();
  }
  return -1;
}

std::string swapped(std::string text, const std::string& from, const std::string& to) {
  const auto at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  return text.replace(at, from.size(), to);
}

}  // namespace

TEST(Bench, ReadsOpenStasTime) {
  EXPECT_DOUBLE_EQ(logs::read_spef_seconds(kStaLog, "sta.log"), 4.25);
}

TEST(Bench, RefusesAnOpenStaLogThatIsShortWarnedOrGarbled) {
  const std::string log = kStaLog;
  EXPECT_EQ(sta_refused_at(swapped(log, "OpenSTA 3.1.0\n", "OpenSTA 3.1.0\nWarning: bench.spef line 9, pin s1 not found.\n")), 2);
  EXPECT_EQ(sta_refused_at(swapped(log, "Found 0 unannotated", "Found 3 unannotated")), 3);
  EXPECT_EQ(sta_refused_at(swapped(log, "Found 0 partially", "Found 1 partially")), 4);
  EXPECT_EQ(sta_refused_at(swapped(log, "4.25", "4.2x")), 2);
  EXPECT_GT(sta_refused_at(swapped(log, "tla_read_spef_seconds 4.25\n", "")), 0);
  EXPECT_GT(sta_refused_at(swapped(log, "Found 0 partially unannotated drivers.\n", "")), 0);
  EXPECT_GT(sta_refused_at(swapped(log, "tla_end\n", "")), 0);
  EXPECT_EQ(sta_refused_at(""), 0);
}

TEST(Bench, TableOfBothCases) {
  const std::string text =
      "bench_nodes = 100\none_net_nets = 1\none_net_nodes = 100\none_net_sinks = 5\none_net_tla_read_td_s = 0.5\n"
      "one_net_sta_read_spef_s = 2\none_net_ratio = 0.25\nsplit_nets = 10\nsplit_nodes = 100\nsplit_sinks = 20\n"
      "split_tla_read_td_s = 0.3\nsplit_sta_read_spef_s = 0.2\nsplit_ratio = 1.5\nnote: a = b\n";
  const std::string table = report::bench_table(text, "bench.txt");
  EXPECT_NE(table.find("| one net | 1 | 100 | 5 | 0.500 | 2.000 | 0.250 |"), std::string::npos) << table;
  EXPECT_NE(table.find("| split | 10 | 100 | 20 | 0.300 | 0.200 | 1.500 |"), std::string::npos) << table;
  EXPECT_THROW(report::bench_table(swapped(text, "split_ratio = 1.5\n", ""), "bench.txt"), InputError);
  EXPECT_THROW(report::bench_table(swapped(text, "one_net_sta_read_spef_s = 2", "one_net_sta_read_spef_s = two"), "bench.txt"), InputError);
  EXPECT_THROW(report::bench_table("", "bench.txt"), InputError);
}
