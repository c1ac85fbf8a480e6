// Tests of the Yosys log check
#include <gtest/gtest.h>

#include "logs/yosys_log.hpp"

using namespace tla;

namespace {

std::string read(int step, const std::string& path, int cells = 1) {
  return "\n" + std::to_string(step) + ". Executing Liberty frontend: " + path + "\nImported " + std::to_string(cells) +
         " cell types from liberty file.\n";
}
const std::string kEnd = "\nEnd of script. Logfile hash: b63581cf2f, time: 0.02s\n";
const std::vector<std::string> kTwo{"build/lib/tt/A.lib", "build/lib/tt/B.lib"};

}  // namespace

TEST(YosysLog, CleanLogPasses) {
  const auto r = logs::check_yosys_read_log(read(1, kTwo[0]) + read(2, kTwo[1]) + kEnd, kTwo);
  EXPECT_TRUE(r.misses.empty());
  EXPECT_EQ(r.libraries_read, 2);
}

TEST(YosysLog, AWarningOrAnErrorFails) {
  const auto w = logs::check_yosys_read_log(read(1, kTwo[0]) + "Warning: Found unsupported expression 'x' in pin attribute.\n" +
                                                 read(2, kTwo[1]) + kEnd + "Warnings: 1 unique messages, 1 total\n",
                                             kTwo);
  EXPECT_EQ(w.warnings, 2);
  EXPECT_EQ(w.misses.size(), 2u);
  const auto e = logs::check_yosys_read_log(read(1, kTwo[0]) + "\n2. Executing Liberty frontend: " + kTwo[1] +
                                                 "\nERROR: Parser error in line 12: syntax error\n",
                                             kTwo);
  EXPECT_EQ(e.warnings, 1);
  EXPECT_EQ(e.libraries_read, 1);
  EXPECT_EQ(e.misses.size(), 3u);  // the error, the script cut short, B with no cell
}

TEST(YosysLog, ALibraryNotReadOrEmptyFails) {
  EXPECT_EQ(logs::check_yosys_read_log(read(1, kTwo[0]) + kEnd, kTwo).misses.size(), 1u);
  EXPECT_EQ(logs::check_yosys_read_log(read(1, kTwo[0]) + read(2, kTwo[1], 0) + kEnd, kTwo).misses.size(), 1u);
  EXPECT_EQ(logs::check_yosys_read_log(read(1, kTwo[0]) + read(2, kTwo[1]), kTwo).misses.size(), 1u);
  EXPECT_EQ(logs::check_yosys_read_log("", kTwo).misses.size(), 3u);
  EXPECT_EQ(logs::check_yosys_read_log(kEnd, {}).misses.size(), 1u);
}
