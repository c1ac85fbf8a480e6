// Tests of tla char and tla liberty
#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <string>

#include "char/delay.hpp"
#include "liberty/reader.hpp"
#include "scratch_dir.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

using namespace tla;
namespace fs = std::filesystem;

namespace {

const std::string kCell = "DFFHQNx2_ASAP7_75t_R";
const char* const kResults[] = {"measurements.csv", "pin_caps.csv", "grid.csv", "between_misses.csv", "summary.csv"};

// A folder with the kit's cells taken in by tla intake (one ngspice run a cell).
struct Intake {
  test::ScratchDir dir{"char-cmd"};
  std::string src = test::source_dir();
  Intake() {
    const auto r = test::run_tla(dir.path, "intake --catalogue '" + src + "/cells/asap7_seq.json' --out cells --check-deck '" + src +
                                               "/decks/intake_check.sp' --workers 2");
    EXPECT_EQ(r.exit_code, 0);
  }
  std::string char_args(const std::string& more = "") const {
    return "char --catalogue '" + src + "/cells/asap7_seq.json' --cells cells --out char --deck '" + src + "/decks/arc_delay.sp' --pin-cap-deck '" +
           src + "/decks/pin_cap.sp' --workers 2 " + more;
  }
  std::string liberty_args(const std::string& more = "") const {
    return "liberty --catalogue '" + src + "/cells/asap7_seq.json' --cells cells --char char --out lib " + more;
  }
  std::string cell_dir() const { return dir.path + "/char/tt/" + kCell; }
};

size_t lines_of(const std::string& path) {
  const std::string text = read_text_file(path);
  return static_cast<size_t>(std::count(text.begin(), text.end(), '\n'));
}

}  // namespace

// --plan writes the run folders and the job list and runs nothing; --collect refuses folders whose jobs have not
// run, then reads them once the job list has run, and tla liberty writes the library from what was collected.
TEST(CharCmd, PlannedJobsRunElsewhereAndAreCollected) {
  Intake in;
  const std::string cell = "--cell " + kCell;

  // Plan: one job a folder, no run made, no result written
  auto r = test::run_tla(in.dir.path, in.char_args(cell + " --plan jobs.txt"));
  ASSERT_EQ(r.exit_code, 0);
  size_t planned = 0, other = 0;
  for (const auto& entry : fs::directory_iterator(in.cell_dir() + "/runs")) {
    const bool plan = entry.path().extension() == ".plan";
    planned += plan;
    other += !plan;
    EXPECT_FALSE(fs::exists(entry.path() / "ngspice.log")) << entry.path();
  }
  EXPECT_GT(planned, 40u);
  EXPECT_EQ(other, 0u);
  EXPECT_EQ(lines_of(in.dir.path + "/jobs.txt"), planned);
  for (const char* file : kResults) EXPECT_FALSE(fs::exists(in.cell_dir() + "/" + file)) << file;

  // Collect before the jobs ran: refused, nothing written
  r = test::run_tla(in.dir.path, in.char_args(cell + " --collect"));
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_TRUE(test::has(r.output, "planned but not run")) << r.output;
  EXPECT_FALSE(fs::exists(in.cell_dir() + "/measurements.csv"));

  // Run the job list with the stand-in ngspice on PATH, then collect
  fs::create_directories(in.dir.path + "/bin");
  fs::copy_file(in.src + "/tests/cases/char/fake_ngspice.sh", in.dir.path + "/bin/ngspice");
  ASSERT_EQ(std::system(("cd '" + in.dir.path + "' && PATH='" + in.dir.path + "/bin':\"$PATH\" sh jobs.txt").c_str()), 0);
  r = test::run_tla(in.dir.path, in.char_args(cell + " --collect"));
  ASSERT_EQ(r.exit_code, 0) << r.output;

  // At 10 ps and 1.44 fF the stand-in's delay is 20 + 5 + 2.88 + 0.144 = 28.024 ps
  const auto rows = chr::read_measurements(in.cell_dir() + "/measurements.csv");
  bool found = false;
  for (const auto& m : rows)
    if (m.slew_ps == 10 && m.load_ff == 1.44) {
      EXPECT_NEAR(m.delay_ps, 28.024, 1e-6);
      EXPECT_NEAR(m.transition_ps, 10 + 2.5 + 5.76, 1e-6);
      found = true;
    }
  EXPECT_TRUE(found);
  EXPECT_NEAR(chr::read_pin_caps(in.cell_dir() + "/pin_caps.csv").at(0).rise_ff, 0.5, 1e-9);
  r = test::run_tla(in.dir.path, in.liberty_args(cell));
  ASSERT_EQ(r.exit_code, 0);
  const auto lib = liberty::read_library_file(in.dir.path + "/lib/tt/" + kCell + ".lib");
  const auto& timing = liberty::find_timing(lib, kCell, "QN", "CLK");
  EXPECT_NEAR(timing.cell_rise.lookup(10, 1.44), 28.024, 1e-4);
  EXPECT_NEAR(timing.cell_fall.lookup(20, 1.44), 20 + 10 + 2.88 + 0.288, 1e-4);

  // The collected folders are finished: a local run reads them all and needs no ngspice
  r = test::run_tla(in.dir.path, in.char_args(cell), "TLA_NGSPICE='" + in.dir.path + "/none'");
  EXPECT_EQ(r.exit_code, 0);
  EXPECT_TRUE(test::has(r.output, "(" + std::to_string(planned) + " reused)")) << r.output;
}

// A tla char that fails (ngspice not found) leaves none of the cell's results, so tla liberty fails too; the folders
// that a stopped run left behind are removed when the next run starts.
TEST(CharCmd, AFailedRunLeavesNoResultThatALaterStepTakes) {
  Intake in;
  const std::string cell = "--cell " + kCell;
  fs::create_directories(in.cell_dir());
  for (const char* file : kResults) write_result_csv(in.cell_dir() + "/" + file, {"a"}, {{"1"}});
  fs::create_directories(in.cell_dir() + "/runs/CLK-QN_stopped.tmp.999999999");

  const auto r = test::run_tla(in.dir.path, in.char_args(cell), "TLA_NGSPICE='" + in.dir.path + "/none'");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_TRUE(test::has(r.output, "cannot start ngspice")) << r.output;
  for (const char* file : kResults) EXPECT_FALSE(fs::exists(in.cell_dir() + "/" + file)) << file;
  EXPECT_FALSE(fs::exists(in.cell_dir() + "/runs/CLK-QN_stopped.tmp.999999999"));

  const auto lib = test::run_tla(in.dir.path, in.liberty_args(cell));
  EXPECT_EQ(lib.exit_code, 2);
  EXPECT_TRUE(test::has(lib.output, "measurements.csv")) << lib.output;
  EXPECT_FALSE(fs::exists(in.dir.path + "/lib/tt/" + kCell + ".lib"));
}

// Every cell the catalogue marks is checked before the first run: one absent from the kit stops tla char at once,
// though it comes after cells that could run.
TEST(CharCmd, AnAbsentCellIsRefusedBeforeAnyRun) {
  Intake in;
  fs::remove(in.dir.path + "/cells/tt/ICGx3_ASAP7_75t_R.sp");
  fs::remove(in.dir.path + "/cells/tt/DLLx1_ASAP7_75t_R.sp");
  const auto r = test::run_tla(in.dir.path, in.char_args(), "TLA_NGSPICE='" + in.dir.path + "/none'");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_TRUE(test::has(r.output, "no prepared netlist of DLLx1_ASAP7_75t_R ICGx3_ASAP7_75t_R")) << r.output;
  EXPECT_FALSE(test::has(r.output, "ngspice")) << r.output;
  EXPECT_FALSE(fs::exists(in.dir.path + "/char"));
  const auto plan = test::run_tla(in.dir.path, in.char_args("--plan jobs.txt"));
  EXPECT_EQ(plan.exit_code, 2);
  EXPECT_FALSE(fs::exists(in.dir.path + "/jobs.txt"));
  EXPECT_FALSE(fs::exists(in.dir.path + "/char"));

  // A cell the catalogue lacks, named after one it holds
  const auto unknown = test::run_tla(in.dir.path, in.char_args("--cell " + kCell + " --cell NOCELLx1_ASAP7_75t_R"),
                                     "TLA_NGSPICE='" + in.dir.path + "/none'");
  EXPECT_EQ(unknown.exit_code, 2);
  EXPECT_TRUE(test::has(unknown.output, "no cell NOCELLx1_ASAP7_75t_R in the catalogue")) << unknown.output;
  EXPECT_FALSE(fs::exists(in.dir.path + "/char"));
}

// A cell whose area the LEF does not give: intake refuses the LEF, and tla liberty refuses a header.json without it.
TEST(CharCmd, ACellWithoutAnAreaIsRefused) {
  Intake in;
  const char* flow = std::getenv("FLOW_HOME");
  std::string lef = read_text_file(std::string(flow && *flow ? flow : "/opt/orfs/flow") + "/platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef");
  const auto macro = lef.find("MACRO " + kCell + "\n");
  ASSERT_NE(macro, std::string::npos);
  const auto size = lef.find("SIZE", macro);
  lef.erase(size, lef.find('\n', size) - size);
  test::write_temp(in.dir.path, "no_size.lef", lef);
  auto r = test::run_tla(in.dir.path, "intake --catalogue '" + in.src + "/cells/asap7_seq.json' --out cells2 --check-deck '" + in.src +
                                          "/decks/intake_check.sp' --workers 2 --lef no_size.lef");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_TRUE(test::has(r.output, "MACRO " + kCell + " has no readable SIZE")) << r.output;
  EXPECT_FALSE(fs::exists(in.dir.path + "/cells2/tt/header.json"));

  // header.json without the cell's area: refused before any measurement is read
  std::string json = read_text_file(in.dir.path + "/cells/tt/header.json");
  const auto cell = json.find("\"" + kCell + "\"");
  const auto area = json.find("\"area\"", cell);
  ASSERT_NE(area, std::string::npos);
  json.replace(area, 6, "\"size\"");
  test::write_temp(in.dir.path + "/cells/tt", "header.json", json);
  r = test::run_tla(in.dir.path, in.liberty_args("--cell " + kCell));
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_TRUE(test::has(r.output, "no area of " + kCell)) << r.output;
}

// A kink in the delay that two rounds of added points do not resolve: the arc's midpoints still miss after the
// last round, tla char says so and exits 1, and tla liberty leaves the arc out of the library.
TEST(CharCmd, AMidpointThatStillMissesAfterTheLastRoundLeavesTheArcOut) {
  Intake in;
  const std::string fake = in.src + "/tests/cases/char/fake_ngspice.sh";
  auto r = test::run_tla(in.dir.path, in.char_args("--cell " + kCell), "FAKE_KINK=1 TLA_NGSPICE='" + fake + "'");
  EXPECT_EQ(r.exit_code, 1);
  EXPECT_TRUE(test::has(r.output, "CLK-QN: round 2, grid")) << r.output;
  EXPECT_FALSE(test::has(r.output, "round 3")) << r.output;
  EXPECT_TRUE(test::has(r.output, "miss between " + kCell + "/CLK-QN:")) << r.output;
  EXPECT_TRUE(test::has(r.output, "after 2 rounds of added points; the arc stays out of the library")) << r.output;

  // The grid gained points near the kink, and the misses are kept
  const auto grid = chr::read_grid(in.cell_dir() + "/grid.csv");
  const auto& index_1 = grid.at("CLK-QN").first;
  EXPECT_GT(index_1.size(), 7u);
  EXPECT_TRUE(std::count(index_1.begin(), index_1.end(), 240.0) == 1) << index_1.size();
  const CsvTable misses = read_result_csv(in.cell_dir() + "/between_misses.csv");
  ASSERT_FALSE(misses.rows.empty());
  for (size_t i = 0; i < misses.rows.size(); ++i) {
    EXPECT_EQ(misses.cell(i, "arc"), "CLK-QN");
    EXPECT_GT(misses.number(i, "slew_ps"), 160);
  }

  r = test::run_tla(in.dir.path, in.liberty_args("--cell " + kCell));
  EXPECT_EQ(r.exit_code, 0);
  EXPECT_TRUE(test::has(r.output, "left out " + kCell + " CLK-QN: its between-point check missed")) << r.output;
  const auto lib = liberty::read_library_file(in.dir.path + "/lib/tt/" + kCell + ".lib");
  EXPECT_THROW(liberty::find_timing(lib, kCell, "QN", "CLK"), InputError);

  // The same stand-in without the kink: every midpoint holds in round 0 and the arc is written
  fs::remove_all(in.cell_dir() + "/runs");
  r = test::run_tla(in.dir.path, in.char_args("--cell " + kCell), "TLA_NGSPICE='" + fake + "'");
  EXPECT_EQ(r.exit_code, 0);
  EXPECT_TRUE(test::has(r.output, "CLK-QN: round 0, grid 7x7")) << r.output;
  EXPECT_TRUE(read_result_csv(in.cell_dir() + "/between_misses.csv").rows.empty());
}

// An output that has not settled runs again with twice its settling allowance, at most twice: points that settle at
// four times the allowance are measured, and points that need eight times fail the run by name.
TEST(CharCmd, AnUnsettledOutputRunsAgainWithTwiceTheAllowanceAtMostTwice) {
  Intake in;
  const std::string fake = "TLA_NGSPICE='" + in.src + "/tests/cases/char/fake_ngspice.sh' FAKE_SLOW_LOAD=46.08 FAKE_SLOW_SCALE=";
  const std::string again = "CLK-QN: 20 runs had not settled; they run again with twice the settling allowance";
  const auto count = [](const std::string& text, const std::string& part) {
    size_t n = 0;
    for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++n;
    return n;
  };

  // Settled at four times: 85 runs, then 20 and 20 again, and no folder of an earlier run read
  auto r = test::run_tla(in.dir.path, in.char_args("--cell " + kCell), fake + "4");
  ASSERT_EQ(r.exit_code, 0) << r.output;
  EXPECT_EQ(count(r.output, again), 2u) << r.output;
  EXPECT_TRUE(test::has(r.output, "127 runs (0 reused)")) << r.output;
  EXPECT_TRUE(fs::exists(in.cell_dir() + "/runs/CLK-QN_D_s80_c92.16_settle4"));
  EXPECT_TRUE(fs::exists(in.cell_dir() + "/runs/CLK-QN_D_s80_c23.04"));
  EXPECT_FALSE(fs::exists(in.cell_dir() + "/runs/CLK-QN_D_s80_c23.04_settle2"));
  EXPECT_EQ(chr::read_measurements(in.cell_dir() + "/measurements.csv").size(), 2u * (49 + 36));

  // A rerun runs the unsettled attempts again, which are never stored, and reads the folders of four times
  r = test::run_tla(in.dir.path, in.char_args("--cell " + kCell), fake + "4");
  ASSERT_EQ(r.exit_code, 0) << r.output;
  EXPECT_EQ(count(r.output, again), 2u) << r.output;
  EXPECT_TRUE(test::has(r.output, "40 runs (87 reused)")) << r.output;

  // Not settled at four times, from fresh run folders
  fs::remove_all(in.cell_dir() + "/runs");
  r = test::run_tla(in.dir.path, in.char_args("--cell " + kCell), fake + "8");
  EXPECT_EQ(r.exit_code, 2);
  EXPECT_EQ(count(r.output, again), 2u) << r.output;
  EXPECT_TRUE(test::has(r.output, "20 of 20 runs failed")) << r.output;
  EXPECT_TRUE(test::has(r.output, "slew 80 ps load 92.16 fF event 1: the output had not settled (0.6 V)")) << r.output;
  EXPECT_FALSE(fs::exists(in.cell_dir() + "/measurements.csv"));
}

// An intake that fails (ngspice not found) over a folder of an earlier one leaves no header.json for a later
// step to take as its result.
TEST(CharCmd, AFailedIntakeLeavesNoHeader) {
  Intake in;
  ASSERT_TRUE(fs::exists(in.dir.path + "/cells/tt/header.json"));
  // Remove the proof's run folders, which a rerun would read instead of running ngspice
  fs::remove_all(in.dir.path + "/cells/tt/proof");
  setenv("TLA_NGSPICE", "/nonexistent/ngspice", 1);
  const auto r = test::run_tla(in.dir.path, "intake --catalogue '" + in.src + "/cells/asap7_seq.json' --out cells --check-deck '" + in.src +
                                                "/decks/intake_check.sp' --workers 2");
  unsetenv("TLA_NGSPICE");
  EXPECT_NE(r.exit_code, 0);
  EXPECT_FALSE(fs::exists(in.dir.path + "/cells/tt/header.json"));
  EXPECT_NE(test::run_tla(in.dir.path, in.char_args("--cell " + kCell)).exit_code, 0);
}
