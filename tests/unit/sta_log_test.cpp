// Tests of the OpenSTA log check
#include <gtest/gtest.h>

#include "logs/sta_log.hpp"

using namespace tla;

namespace {
std::string block(const std::string& name, const std::string& wire, const std::string& unannotated = "0") {
  return "tla_tree " + name + "\nNet in\n Pin capacitance: 0.0000\n Wire capacitance: " + wire +
         "\n\nFound " + unannotated + " unannotated drivers.\nFound 0 partially unannotated drivers.\ntla_end " + name + "\n";
}
const std::vector<logs::StaTreeExpect> kTwo{{"a", 25.98291}, {"b", 1.5}};
}  // namespace

TEST(StaLog, CleanLogPasses) {
  const auto r = logs::check_read_views_log(block("a", "25.982910") + block("b", "1.500000"), kTwo);
  EXPECT_TRUE(r.misses.empty());
  EXPECT_EQ(r.trees_read, 2);
}

TEST(StaLog, AWarningFails) {
  const auto r = logs::check_read_views_log("Warning 1650: x.spef line 21, net a not found.\n" + block("a", "25.982910") + block("b", "1.5"), kTwo);
  EXPECT_EQ(r.warnings, 1);
  EXPECT_FALSE(r.misses.empty());
}

TEST(StaLog, MissingTreeUnannotatedAndWrongCapacitanceFail) {
  EXPECT_EQ(logs::check_read_views_log(block("a", "25.982910"), kTwo).misses.size(), 1u);
  EXPECT_EQ(logs::check_read_views_log(block("a", "25.982910", "1") + block("b", "1.5"), kTwo).misses.size(), 1u);
  EXPECT_EQ(logs::check_read_views_log(block("a", "25982.91") + block("b", "1.5"), kTwo).misses.size(), 1u);
  EXPECT_EQ(logs::check_read_views_log(block("a", "x") + block("b", "1.5"), kTwo).misses.size(), 1u);
}
