// Tests of the result files
#include <gtest/gtest.h>

#include <filesystem>

#include "scratch_dir.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/digest.hpp"
#include "util/error.hpp"

using namespace tla;

namespace {

const std::vector<std::string> kColumns = {"arc", "side_state", "slew_ps", "delay_ps"};
const std::vector<std::vector<std::string>> kRows = {
    {"CLK-Q", "s0", "160", "198.4"}, {"CLK-Q", "s0", "320", "218.152"}};

// The line and message of the refusal, or line -1 if the file was read.
std::pair<long, std::string> refused(const std::string& path) {
  try {
    read_result_csv(path);
  } catch (const InputError& e) {
    return {e.line(), e.what()};
  }
  return {-1, ""};
}

}  // namespace

TEST(ResultCsv, ReadsBackWhatItWrote) {
  test::ScratchDir dir("csv");
  write_result_csv(dir.path + "/m.csv", kColumns, kRows);
  const CsvTable t = read_result_csv(dir.path + "/m.csv");
  ASSERT_EQ(t.rows.size(), 2u);
  EXPECT_EQ(t.columns, kColumns);
  EXPECT_DOUBLE_EQ(t.number(1, "delay_ps"), 218.152);
  EXPECT_EQ(t.lines, (std::vector<long>{2, 3}));

  // The end line as written: the row count and the digest of the three lines above
  const std::string text = read_text_file(dir.path + "/m.csv");
  const std::string above = "arc,side_state,slew_ps,delay_ps\nCLK-Q,s0,160,198.4\nCLK-Q,s0,320,218.152\n";
  EXPECT_EQ(text, above + "# end: rows 2, sha256 " + sha256_hex(above) + "\n");

  // A table with no row is whole too (between_misses.csv of a cell with no miss)
  write_result_csv(dir.path + "/none.csv", kColumns, {});
  EXPECT_TRUE(read_result_csv(dir.path + "/none.csv").rows.empty());
}

// measurements.csv cut inside its last number (218.152 became 21) once wrote a library with 21.
TEST(ResultCsv, RefusesAFileCutInsideANumberAtThatLine) {
  test::ScratchDir dir("csv");
  write_result_csv(dir.path + "/m.csv", kColumns, kRows);
  const std::string text = read_text_file(dir.path + "/m.csv");
  test::write_temp(dir.path, "cut.csv", text.substr(0, text.find("218.152") + 2));
  const auto [line, what] = refused(dir.path + "/cut.csv");
  EXPECT_EQ(line, 3);
  EXPECT_TRUE(test::has(what, "cut")) << what;

  // Cut after a whole row, and inside the end line
  test::write_temp(dir.path, "rows.csv", text.substr(0, text.find("# end")));
  EXPECT_EQ(refused(dir.path + "/rows.csv").first, 3);
  test::write_temp(dir.path, "end.csv", text.substr(0, text.size() - 10) + "\n");
  EXPECT_EQ(refused(dir.path + "/end.csv").first, 4);
  test::write_temp(dir.path, "newline.csv", text.substr(0, text.size() - 1));
  EXPECT_EQ(refused(dir.path + "/newline.csv").first, 4);
}

TEST(ResultCsv, RefusesARowRemovedAddedDoubledOrChanged) {
  test::ScratchDir dir("csv");
  write_result_csv(dir.path + "/m.csv", kColumns, kRows);
  const std::string text = read_text_file(dir.path + "/m.csv");
  const std::string row = "CLK-Q,s0,160,198.4\n";

  test::write_temp(dir.path, "removed.csv", std::string(text).erase(text.find(row), row.size()));
  auto [line, what] = refused(dir.path + "/removed.csv");
  EXPECT_EQ(line, 3);
  EXPECT_TRUE(test::has(what, "counts 2 rows, the file holds 1: rows were removed")) << what;

  test::write_temp(dir.path, "doubled.csv", std::string(text).insert(text.find(row), row));
  std::tie(line, what) = refused(dir.path + "/doubled.csv");
  EXPECT_EQ(line, 5);
  EXPECT_TRUE(test::has(what, "counts 2 rows, the file holds 3: rows were added")) << what;

  test::write_temp(dir.path, "added.csv", std::string(text).insert(text.find("# end"), "CLK-Q,s1,320,1\n"));
  EXPECT_TRUE(test::has(refused(dir.path + "/added.csv").second, "rows were added"));

  // The same count with a value changed, and two rows swapped
  test::write_temp(dir.path, "changed.csv", std::string(text).replace(text.find("198.4"), 5, "198.5"));
  std::tie(line, what) = refused(dir.path + "/changed.csv");
  EXPECT_EQ(line, 4);
  EXPECT_TRUE(test::has(what, "digest")) << what;
  const std::string second = "CLK-Q,s0,320,218.152\n";
  std::string swapped = text;
  swapped.replace(swapped.find(row), row.size() + second.size(), second + row);
  test::write_temp(dir.path, "swapped.csv", swapped);
  EXPECT_TRUE(test::has(refused(dir.path + "/swapped.csv").second, "digest"));
}

TEST(ResultCsv, RefusesAMissingEmptyOrHandWrittenFile) {
  test::ScratchDir dir("csv");
  EXPECT_EQ(refused(dir.path + "/absent.csv").first, 0);
  test::write_temp(dir.path, "empty.csv", "");
  EXPECT_EQ(refused(dir.path + "/empty.csv").first, 0);
  test::write_temp(dir.path, "bare.csv", "\n");
  EXPECT_EQ(refused(dir.path + "/bare.csv").first, 1);
  test::write_temp(dir.path, "hand.csv", "arc,value\nCLK-Q,1\n");
  EXPECT_EQ(refused(dir.path + "/hand.csv").first, 2);
  // An end line alone holds no header
  test::write_temp(dir.path, "only_end.csv", with_end_line(""));
  EXPECT_EQ(refused(dir.path + "/only_end.csv").first, 0);
  // A row of the wrong width is refused at its own line before the end line is weighed
  test::write_temp(dir.path, "wide.csv", with_end_line("arc,value\nCLK-Q,1,2\n"));
  EXPECT_EQ(refused(dir.path + "/wide.csv").first, 2);
}

TEST(ResultCsv, TheWriterRefusesAFieldThatWouldSplit) {
  test::ScratchDir dir("csv");
  EXPECT_THROW(write_result_csv(dir.path + "/m.csv", {"a", "b"}, {{"x,y", "1"}}), RunError);
  EXPECT_THROW(write_result_csv(dir.path + "/m.csv", {"a", "b"}, {{"x\ny", "1"}}), RunError);
  EXPECT_FALSE(std::filesystem::exists(dir.path + "/m.csv"));
}

// The design's own inputs (tests/cases/designs), which no step of tla writes, carry no end line and are read as they are.
TEST(HandCsv, CommittedInputsAreReadWithoutAnEndLine) {
  const std::string design = test::source_dir() + "/tests/cases/designs/paths_block";
  for (const char* file : {".events.csv", ".state.csv", ".pairing.csv", ".drive.csv"}) {
    const CsvTable t = read_csv(design + file);
    EXPECT_FALSE(t.rows.empty()) << file;
    EXPECT_THROW(read_result_csv(design + file), InputError) << file;
  }
}
