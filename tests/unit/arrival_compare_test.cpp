// Tests of tla audit-compare
#include <gtest/gtest.h>
#include <sys/wait.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "study/arrival_compare.hpp"
#include "scratch_dir.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

using namespace tla;
namespace fs = std::filesystem;

namespace {

const std::string kRun = "DFFHQNx2_ASAP7_75t_R/chain_05/p3/CLK-QN_D_s80";

struct Study {
  std::string findings_sink = "100.6708", findings_driver = "96.99273";
  std::string delay_1 = "9.699273e-11", delay_1_s1 = "1.006708e-10";
  bool second_row = true;
  std::string port_driver, port_delay = "4.2e-12";
};

// A study folder of one run and its findings, as tla audit writes them
std::string write_study(const std::string& root, const std::string& name, const Study& s) {
  const std::string folder = root + "/" + name;
  fs::create_directories(folder + "/" + kRun);
  std::ostringstream findings;
  findings << "cell,arc,edge,tree,sink,slew_ps,predictor,simulated_ps,simulated_driver_ps\n"
           << "DFFHQNx2_ASAP7_75t_R,CLK-QN,rise,chain_05,s1,80,P1," << s.findings_sink << "," << s.findings_driver << "\n";
  if (s.second_row) findings << "DFFHQNx2_ASAP7_75t_R,CLK-QN,rise,chain_05,s1,80,P2," << s.findings_sink << "," << s.findings_driver << "\n";
  if (!s.port_driver.empty()) findings << "port,in-sink,rise,chain_05,s1,80,P1,4.2," << s.port_driver << "\n";
  std::ofstream(folder + "/findings.csv") << with_end_line(findings.str());
  std::ostringstream figures;
  figures << "figure,value\nafter_1,0.6999925\ndelay_1," << s.delay_1 << "\ndelay_1_s1," << s.delay_1_s1
          << "\ndelay_2,7.1e-11\ndelay_2_s1,7.4e-11\npoints,1234\ntransition_1,4e-11\n";
  std::ofstream(folder + "/" + kRun + "/figures.csv") << with_end_line(figures.str());
  if (!s.port_driver.empty()) {
    fs::create_directories(folder + "/port/chain_05/p3/rise_s80");
    std::ofstream(folder + "/port/chain_05/p3/rise_s80/figures.csv") << with_end_line("figure,value\ndelay_s1," + s.port_delay + "\npoints,205\n");
  }
  return folder;
}

struct Result {
  int exit_code = -1;
  std::string output;
};

Result tla_run(const std::string& folder, const std::string& args) {
  std::cout << "running: tla " << args << "\n";
  const int status = std::system(("cd '" + folder + "' && '" + TLA_BINARY + "' " + args + " > tla.out 2>&1").c_str());
  std::ifstream in(folder + "/tla.out");
  std::stringstream text;
  text << in.rdbuf();
  return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, text.str()};
}

}  // namespace

TEST(ArrivalCompare, ReadsFindingsAndEveryRunFigure) {
  test::ScratchDir dir("compare");
  const auto arrivals = study::read_arrivals(write_study(dir.path, "a", {}));
  // Two findings rows of two columns, four delays of the run
  EXPECT_EQ(arrivals.size(), 8u);
  EXPECT_DOUBLE_EQ(arrivals.at("findings DFFHQNx2_ASAP7_75t_R CLK-QN rise chain_05 s1 80 P2 simulated_driver_ps"), 96.99273);
  EXPECT_NEAR(arrivals.at("run " + kRun + " delay_1_s1"), 100.6708, 1e-9);
  EXPECT_FALSE(arrivals.count("run " + kRun + " transition_1"));
}

// The port's rows hold its driver at 0, the ramp's own 50%; any other value there, or 0 at a cell's driver, is
// refused. A port run holds one event. A skipped predictor's rows are left out of both runs.
TEST(ArrivalCompare, TakesThePortsDriverAtZeroAndSkipsAPredictor) {
  test::ScratchDir dir("compare");
  Study port;
  port.port_driver = "0";
  const auto arrivals = study::read_arrivals(write_study(dir.path, "port", port));
  EXPECT_EQ(arrivals.size(), 11u);
  EXPECT_EQ(arrivals.at("findings port in-sink rise chain_05 s1 80 P1 simulated_driver_ps"), 0);
  EXPECT_NEAR(arrivals.at("run port/chain_05/p3/rise_s80 delay_s1"), 4.2, 1e-9);
  port.port_delay = "";
  EXPECT_THROW(study::read_arrivals(write_study(dir.path, "port_garbled", port)), InputError);
  port.port_delay = "4.2e-12";
  port.port_driver = "0.5";
  EXPECT_THROW(study::read_arrivals(write_study(dir.path, "port_off", port)), InputError);
  Study cell;
  cell.findings_driver = "0";
  EXPECT_THROW(study::read_arrivals(write_study(dir.path, "cell_zero", cell)), InputError);

  const auto skipped = study::read_arrivals(write_study(dir.path, "skip", {}), {"P2"});
  EXPECT_EQ(skipped.size(), 6u);
  EXPECT_FALSE(skipped.count("findings DFFHQNx2_ASAP7_75t_R CLK-QN rise chain_05 s1 80 P2 simulated_ps"));
  Study one_row;
  one_row.second_row = false;
  const auto c = study::compare_arrivals(study::read_arrivals(write_study(dir.path, "one", one_row)), skipped, 0.1);
  EXPECT_EQ(c.compared, 6u);
  auto r = tla_run(dir.path, "audit-compare --reference one --candidate skip --skip-predictor P2");
  EXPECT_EQ(r.exit_code, 0) << r.output;
  EXPECT_NE(r.output.find("audit-compare: 6 arrivals"), std::string::npos) << r.output;
}

TEST(ArrivalCompare, SameRunsChangeNothing) {
  test::ScratchDir dir("compare");
  const auto a = study::read_arrivals(write_study(dir.path, "a", {}));
  const auto c = study::compare_arrivals(a, study::read_arrivals(write_study(dir.path, "b", {})), 0.1);
  EXPECT_EQ(c.compared, 8u);
  EXPECT_EQ(c.over, 0u);
  EXPECT_EQ(c.largest_ps, 0);
}

TEST(ArrivalCompare, HoldsEachArrivalJustInsideAndPastTheLimit) {
  test::ScratchDir dir("compare");
  const auto a = study::read_arrivals(write_study(dir.path, "a", {}));
  Study inside;
  inside.findings_sink = "100.7707";
  auto c = study::compare_arrivals(a, study::read_arrivals(write_study(dir.path, "inside", inside)), 0.1);
  EXPECT_EQ(c.over, 0u);
  EXPECT_NEAR(c.largest_ps, 0.0999, 1e-9);
  Study past;
  past.findings_sink = "100.7709";
  c = study::compare_arrivals(a, study::read_arrivals(write_study(dir.path, "past", past)), 0.1);
  EXPECT_EQ(c.over, 2u);  // P1 and P2 rows
  EXPECT_NEAR(c.largest_ps, 0.1001, 1e-9);
  Study faster;
  faster.delay_1 = "9.689272e-11";
  c = study::compare_arrivals(a, study::read_arrivals(write_study(dir.path, "faster", faster)), 0.1);
  EXPECT_EQ(c.over, 1u);
  EXPECT_EQ(c.where, "run " + kRun + " delay_1");
  EXPECT_NEAR(c.candidate_ps, 96.89272, 1e-9);
}

TEST(ArrivalCompare, NamesTheLargestChangeInEitherOrder) {
  test::ScratchDir dir("compare");
  const auto a = study::read_arrivals(write_study(dir.path, "a", {}));
  Study driver_first;  // the driver row sorts ahead of the run's sink
  driver_first.findings_driver = "97.19273";
  driver_first.delay_1_s1 = "1.007208e-10";
  auto c = study::compare_arrivals(a, study::read_arrivals(write_study(dir.path, "d", driver_first)), 0.1);
  EXPECT_NEAR(c.largest_ps, 0.2, 1e-9);
  EXPECT_NE(c.where.find("simulated_driver_ps"), std::string::npos) << c.where;
  EXPECT_EQ(c.over, 2u);
  Study sink_first;
  sink_first.findings_driver = "97.04273";
  sink_first.delay_1_s1 = "1.008708e-10";
  c = study::compare_arrivals(a, study::read_arrivals(write_study(dir.path, "s", sink_first)), 0.1);
  EXPECT_NEAR(c.largest_ps, 0.2, 1e-9);
  EXPECT_EQ(c.where, "run " + kRun + " delay_1_s1");
  EXPECT_EQ(c.over, 1u);
}

TEST(ArrivalCompare, RefusesAMissingOrAnExtraRow) {
  test::ScratchDir dir("compare");
  const auto a = study::read_arrivals(write_study(dir.path, "a", {}));
  Study one_row;
  one_row.second_row = false;
  const auto fewer = study::read_arrivals(write_study(dir.path, "fewer", one_row));
  EXPECT_THROW(study::compare_arrivals(a, fewer, 0.1), InputError);
  EXPECT_THROW(study::compare_arrivals(fewer, a, 0.1), InputError);

  // A run's figure missing, and a run the reference does not have
  auto without = a;
  without.erase("run " + kRun + " delay_2_s1");
  EXPECT_THROW(study::compare_arrivals(a, without, 0.1), InputError);
  const std::string extra = write_study(dir.path, "extra", {});
  fs::create_directories(extra + "/DFFHQNx2_ASAP7_75t_R/chain_40/p3");
  fs::copy(extra + "/" + kRun, extra + "/DFFHQNx2_ASAP7_75t_R/chain_40/p3/CLK-QN_D_s80");
  EXPECT_THROW(study::compare_arrivals(a, study::read_arrivals(extra), 0.1), InputError);
}

TEST(ArrivalCompare, RefusesAGarbledNumberOrAnUnfinishedRun) {
  test::ScratchDir dir("compare");
  Study garbled;
  garbled.findings_sink = "100.67o8";
  EXPECT_THROW(study::read_arrivals(write_study(dir.path, "g1", garbled)), InputError);
  garbled = {};
  garbled.delay_1_s1 = "1.0e-10x";
  EXPECT_THROW(study::read_arrivals(write_study(dir.path, "g2", garbled)), InputError);
  garbled = {};
  garbled.delay_1 = "";
  EXPECT_THROW(study::read_arrivals(write_study(dir.path, "g3", garbled)), InputError);
  garbled = {};
  garbled.findings_driver = "-96.99273";
  EXPECT_THROW(study::read_arrivals(write_study(dir.path, "g4", garbled)), InputError);

  // A folder left by a failed run, one without figures, no findings
  std::string f = write_study(dir.path, "tmp", {});
  fs::create_directories(f + "/" + kRun + ".tmp.4242");
  EXPECT_THROW(study::read_arrivals(f), InputError);
  f = write_study(dir.path, "bare", {});
  fs::remove(f + "/" + kRun + "/figures.csv");
  EXPECT_THROW(study::read_arrivals(f), InputError);
  f = write_study(dir.path, "nofindings", {});
  fs::remove(f + "/findings.csv");
  EXPECT_THROW(study::read_arrivals(f), InputError);
  f = write_study(dir.path, "noruns", {});
  fs::remove_all(f + "/DFFHQNx2_ASAP7_75t_R");
  EXPECT_THROW(study::read_arrivals(f), InputError);
}

TEST(ArrivalCompare, CommandExitsByTheLimit) {
  test::ScratchDir dir("compare");
  write_study(dir.path, "a", {});
  Study past;
  past.findings_sink = "100.7709";
  write_study(dir.path, "past", past);
  Study one_row;
  one_row.second_row = false;
  write_study(dir.path, "fewer", one_row);

  auto r = tla_run(dir.path, "audit-compare --reference a --candidate a");
  EXPECT_EQ(r.exit_code, 0) << r.output;
  EXPECT_NE(r.output.find("audit-compare: 8 arrivals"), std::string::npos) << r.output;
  EXPECT_NE(r.output.find("over_limit = 0"), std::string::npos) << r.output;
  r = tla_run(dir.path, "audit-compare --reference a --candidate past");
  EXPECT_EQ(r.exit_code, 1) << r.output;
  EXPECT_NE(r.output.find("over_limit = 2 (limit 0.1 ps)"), std::string::npos) << r.output;
  r = tla_run(dir.path, "audit-compare --reference a --candidate past --limit-ps 0.2");
  EXPECT_EQ(r.exit_code, 0) << r.output;
  r = tla_run(dir.path, "audit-compare --reference a --candidate fewer");
  EXPECT_EQ(r.exit_code, 2) << r.output;
  EXPECT_NE(r.output.find("no arrival findings DFFHQNx2_ASAP7_75t_R CLK-QN rise chain_05 s1 80 P2"), std::string::npos) << r.output;
}
