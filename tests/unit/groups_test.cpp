// Tests of the Liberty groups
#include <gtest/gtest.h>

#include <regex>

#include "char/catalogue.hpp"
#include "char/groups.hpp"
#include "liberty/writer.hpp"
#include "test_util.hpp"

using namespace tla;

namespace {

std::string written(const chr::Cell& cell) {
  liberty::Library lib;
  lib.name = "groups_test";
  lib.comment = "test";
  lib.capacitive_load_unit = "1,ff";
  lib.cells.push_back(chr::liberty_cell(cell));
  return liberty::write_library(lib);
}

// The text of a group that opens with header, up to its closing brace (groups nest at most one level inside).
std::string group(const std::string& text, const std::string& header) {
  const size_t start = text.find(header);
  if (start == std::string::npos) return "";
  int depth = 0;
  for (size_t i = text.find('{', start); i < text.size(); ++i) {
    if (text[i] == '{') ++depth;
    if (text[i] == '}' && --depth == 0) return text.substr(start, i + 1 - start);
  }
  return "";
}

}  // namespace

TEST(Groups, LatchGroupFromTheCatalogue) {
  const auto cat = chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json");
  for (const std::string name : {"DHLx2_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"}) {
    SCOPED_TRACE(name);
    const auto& cell = cat.cell(name);
    const std::string text = written(cell);
    const std::string latch = group(text, "latch (IQ,IQN)");
    ASSERT_FALSE(latch.empty());
    EXPECT_NE(latch.find("enable : \"" + cell.enable + "\";"), std::string::npos);
    EXPECT_NE(latch.find("data_in : \"" + cell.data_in + "\";"), std::string::npos);
    EXPECT_NE(group(text, "pin (Q)").find("function : \"IQ\";"), std::string::npos);
    EXPECT_NE(group(text, "pin (CLK)").find("clock : true;"), std::string::npos);
    EXPECT_EQ(text.find("ff ("), std::string::npos);
    EXPECT_EQ(text.find("statetable"), std::string::npos);
  }
}

TEST(Groups, ClockGateGroupsFromTheCatalogue) {
  const auto cat = chr::read_catalogue(test::source_dir() + "/cells/asap7_seq.json");
  const std::string text = written(cat.cell("ICGx3_ASAP7_75t_R"));
  EXPECT_NE(text.find("clock_gating_integrated_cell : latch_posedge_precontrol;"), std::string::npos);
  const std::string table = group(text, "statetable (\"CLK ENA SE\", \"IQ\")");
  ASSERT_FALSE(table.empty());
  std::vector<std::string> rows;
  const std::regex row(R"([LH-] [LH-] [LH-] : - : [LHN])");
  for (auto it = std::sregex_iterator(table.begin(), table.end(), row); it != std::sregex_iterator(); ++it) rows.push_back(it->str());
  EXPECT_EQ(rows, (std::vector<std::string>{"L L L : - : L", "L L H : - : H", "L H L : - : H", "L H H : - : H", "H - - : - : N"}));
  const std::string iq = group(text, "pin (IQ)");
  EXPECT_NE(iq.find("direction : internal;"), std::string::npos);
  EXPECT_NE(iq.find("internal_node : \"IQ\";"), std::string::npos);
  EXPECT_NE(group(text, "pin (ENA)").find("clock_gate_enable_pin : true;"), std::string::npos);
  EXPECT_NE(group(text, "pin (SE)").find("clock_gate_test_pin : true;"), std::string::npos);
  EXPECT_NE(group(text, "pin (CLK)").find("clock_gate_clock_pin : true;"), std::string::npos);
  const std::string gclk = group(text, "pin (GCLK)");
  EXPECT_NE(gclk.find("clock_gate_out_pin : true;"), std::string::npos);
  EXPECT_NE(gclk.find("state_function : \"CLK & IQ\";"), std::string::npos);
  EXPECT_EQ(gclk.find("\n      function :"), std::string::npos);
  EXPECT_EQ(text.find("latch ("), std::string::npos);
}
