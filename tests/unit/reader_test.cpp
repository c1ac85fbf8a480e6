// Tests of the Liberty reader
#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <map>

#include "liberty/reader.hpp"
#include "scratch_dir.hpp"
#include "test_util.hpp"
#include "util/error.hpp"

using namespace tla;
using test::replaced;

namespace {

liberty::Table table(double base) {
  liberty::Table t;
  t.index_1 = {10, 20, 40};
  t.index_2 = {1, 2, 4};
  t.values = {{base, base + 2, base + 7}, {base + 5, base + 8, base + 15}, {base + 12, base + 17, base + 29}};
  return t;
}

liberty::Library library() {
  liberty::Library lib;
  lib.name = "one_tt";
  lib.comment = "test library";
  lib.attributes = {{"time_unit", "1ps"}, {"voltage_unit", "1V"}, {"nom_voltage", "0.7"}};
  lib.capacitive_load_unit = "1,ff";
  lib.voltage_map = {{"VDD", "0.7"}};
  lib.voltage = 0.7;
  lib.temperature = 25;
  liberty::Cell c;
  c.name = "FF";
  c.area = 0.3;
  c.pg_pins = {{"VDD", "primary_power"}};
  c.storage_group = "ff (IQ,IQN)";
  c.storage_attributes = {{"clocked_on", "CLK"}, {"next_state", "D"}};
  liberty::Pin clk;
  clk.name = "CLK";
  clk.direction = "input";
  clk.clock = true;
  clk.capacitance = 0.5;
  clk.rise_capacitance = 0.49;
  clk.fall_capacitance = 0.5;
  liberty::Pin q;
  q.name = "Q";
  q.direction = "output";
  q.function = "IQ";
  q.max_capacitance = 46.08;
  liberty::Timing t;
  t.related_pin = "CLK";
  t.timing_type = "rising_edge";
  t.timing_sense = "non_unate";
  t.cell_rise = table(10);
  t.cell_fall = table(11);
  t.rise_transition = table(20);
  t.fall_transition = table(21);
  q.timings.push_back(t);
  c.pins = {clk, q};
  lib.cells.push_back(c);
  return lib;
}

// line 0: any line of the file, but one must be named
void expect_refused(const std::string& text, long line, const std::string& says) {
  try {
    liberty::read_library(text, "bad.lib");
    FAIL() << "accepted: " << says;
  } catch (const InputError& e) {
    std::cout << "refused: " << e.what() << "\n";
    if (line > 0) {
      EXPECT_EQ(e.line(), line) << e.what();
    } else {
      EXPECT_GT(e.line(), 0) << e.what();
    }
    EXPECT_NE(std::string(e.what()).find(says), std::string::npos) << e.what();
  }
}

}  // namespace

TEST(LibertyReader, ReadsBackWhatTheWriterWrote) {
  const std::string text = liberty::write_library(library());
  const auto lib = liberty::read_library(text, "one.lib");
  EXPECT_EQ(lib.name, "one_tt");
  ASSERT_EQ(lib.cells.size(), 1u);
  const auto& q = lib.cells[0].pins.at(1);
  EXPECT_EQ(q.direction, "output");
  EXPECT_EQ(q.function, "IQ");
  EXPECT_DOUBLE_EQ(q.max_capacitance, 46.08);
  EXPECT_DOUBLE_EQ(lib.cells[0].pins.at(0).rise_capacitance, 0.49);
  const auto& t = liberty::find_timing(lib, "FF", "Q", "CLK");
  EXPECT_EQ(t.timing_type, "rising_edge");
  EXPECT_EQ(t.cell_rise.values, table(10).values);
  EXPECT_EQ(t.cell_fall.values, table(11).values);
  EXPECT_EQ(t.fall_transition.index_2, table(21).index_2);
  // Written again, the library is the same text
  liberty::Library again = library();
  again.cells[0].pins[1].timings[0] = t;
  EXPECT_EQ(liberty::write_library(again), text);
}

TEST(LibertyReader, ReadsTheCommittedLibraries) {
  // Every committed library: the latches carry two arcs to Q, the clock gate a statetable continued over lines
  const std::map<std::string, size_t> arcs = {{"DFFHQNx2_ASAP7_75t_R", 1}, {"DFFLQx4_ASAP7_75t_R", 1}, {"SDFHx1_ASAP7_75t_R", 1},
                                              {"DHLx2_ASAP7_75t_R", 2},    {"DLLx1_ASAP7_75t_R", 2},   {"ICGx3_ASAP7_75t_R", 1}};
  for (const auto& [cell, count] : arcs) {
    const auto lib = liberty::read_library_file(test::source_dir() + "/liberty/tt/" + cell + ".lib");
    ASSERT_EQ(lib.cells.size(), 1u);
    EXPECT_EQ(lib.cells[0].name, cell);
    EXPECT_EQ(lib.cells[0].pins.back().timings.size(), count) << cell;
  }
  // DFFHQNx2 cell_rise at 10 ps and 2.88 fF, as the file writes it
  const auto lib = liberty::read_library_file(test::source_dir() + "/liberty/tt/DFFHQNx2_ASAP7_75t_R.lib");
  EXPECT_DOUBLE_EQ(liberty::find_timing(lib, "DFFHQNx2_ASAP7_75t_R", "QN", "CLK").cell_rise.values[1][1], 63.8502);
  EXPECT_THROW(liberty::find_timing(lib, "DFFHQNx2_ASAP7_75t_R", "QN", "D"), InputError);
}

TEST(LibertyReader, TakesAxesFromTheTemplate) {
  std::string text = liberty::write_library(library());
  // Drop the cell_rise group's own index_1 and index_2: the template delay_template_3x3 has the same axes
  const auto group = text.find("cell_rise (");
  for (const char* key : {"index_1", "index_2"}) {
    const auto at = text.find(key, group);
    text.erase(at, text.find('\n', at) - at + 1);
  }
  const auto lib = liberty::read_library(text, "template.lib");
  EXPECT_EQ(liberty::find_timing(lib, "FF", "Q", "CLK").cell_rise.index_2, table(10).index_2);
}

TEST(LibertyReader, RefusesGarbledInput) {
  const std::string text = liberty::write_library(library());
  // Lines of the written text: 1 comment, 2 library, 3 delay_model, 4 capacitive_load_unit, 5 time_unit
  expect_refused(replaced(text, "delay_model : table_lookup;", "delay_model : table_lookup"), 4, "expected ';'");
  expect_refused(replaced(text, "time_unit : \"1ps\";", "time_unit : \"1ns\";"), 5, "not 1ps");
  expect_refused(replaced(text, "capacitive_load_unit (1,ff);", "capacitive_load_unit (1,pf);"), 4, "(1,ff)");
  expect_refused(replaced(text, "max_capacitance : 46.08;", "max_capacitance : 46.o8;"), 0, "not a number");
  expect_refused(text.substr(0, text.rfind('}')), 2, "is not closed");
  expect_refused(text + "}\n", 0, "closing brace");
  expect_refused(replaced(text, "\"10, 12, 17\"", "\"10, 12\""), 0, "does not match index_2");
  expect_refused(replaced(text, "\"10, 12, 17\"", "\"10, twelve, 17\""), 0, "does not parse");
  expect_refused("/* nothing */\n", 1, "one library group");
  EXPECT_THROW(liberty::read_library_file("/nonexistent/none.lib"), InputError);
}

namespace {

long line_of(const std::string& text, const std::string& part) {
  const auto at = text.find(part);
  EXPECT_NE(at, std::string::npos) << part;
  return 1 + static_cast<long>(std::count(text.begin(), text.begin() + static_cast<long>(at), '\n'));
}

}  // namespace

// A space or tab before a comma of a list is read as the list's value; a table whose values are missing or empty
// is refused at its group's line.
TEST(LibertyReader, ListsWithSpacesAndTablesWithoutValues) {
  const std::string text = liberty::write_library(library());
  const auto spaced = liberty::read_library(replaced(text, "\"10, 12, 17\"", "\"10 , 12\t,17 \""), "spaced.lib");
  EXPECT_EQ(liberty::find_timing(spaced, "FF", "Q", "CLK").cell_rise.values[0], (std::vector<double>{10, 12, 17}));
  expect_refused(replaced(text, "\"10, 12, 17\"", "\"10, , 17\""), 0, "does not parse");
  expect_refused(replaced(text, "\"10, 12, 17\"", "\"10, 12, 17,\""), 0, "ends in a comma");
  expect_refused(replaced(text, "\"10, 12, 17\"", "\"10, 12, 17 , \""), 0, "ends in a comma");

  // The cell_rise group without its values, and with an empty list
  const long group = line_of(text, "cell_rise (");
  const auto values = text.find("values (", text.find("cell_rise ("));
  const auto end = text.find(");", values) + 3;
  expect_refused(std::string(text).erase(values, end - values), group, "cell_rise has no values");
  expect_refused(std::string(text).replace(values, end - values, "values ();\n"), group, "values do not match index_1");
}

// find_timing names the library's file and the line of the group it looked in, not the library's name at line 0.
TEST(LibertyReader, AMissingOrDoubledTimingGroupIsRefusedAtItsFileAndLine) {
  const std::string text = liberty::write_library(library());
  const auto lib = liberty::read_library(text, "one.lib");
  const auto refused = [&](const liberty::Library& l, const std::string& cell, const std::string& pin, const std::string& related) {
    try {
      liberty::find_timing(l, cell, pin, related);
    } catch (const InputError& e) {
      EXPECT_EQ(e.file(), "one.lib") << e.what();
      return e.line();
    }
    return -1L;
  };
  EXPECT_EQ(refused(lib, "FF", "Q", "CLK"), -1);
  EXPECT_EQ(refused(lib, "FF", "Q", "D"), line_of(text, "pin (Q)"));
  EXPECT_EQ(refused(lib, "FF", "QN", "CLK"), line_of(text, "cell (FF)"));
  EXPECT_EQ(refused(lib, "GG", "Q", "CLK"), line_of(text, "library ("));

  // A second timing group from CLK: refused at the second
  const auto timing = text.find("timing ()");
  const auto close = text.find("\n      }\n", timing) + 9;
  const std::string doubled = std::string(text).insert(close, text.substr(timing - 6, close - timing + 6));
  const auto twice = liberty::read_library(doubled, "one.lib");
  const auto second = doubled.find("timing ()", timing + 1);
  EXPECT_EQ(refused(twice, "FF", "Q", "CLK"), 1 + std::count(doubled.begin(), doubled.begin() + static_cast<long>(second), '\n'));
}
