// Tests of the SDF writer and reader
#include <gtest/gtest.h>

#include <regex>

#include "sdf/sdf.hpp"
#include "rc/elmore.hpp"
#include "rc/spef.hpp"
#include "test_util.hpp"
#include "util/error.hpp"

using namespace tla;

namespace {

const rc::Tree& tree_of(const std::vector<rc::Tree>& trees) {
  EXPECT_EQ(trees.size(), 1u);
  return trees.front();
}

std::string wrap(const std::string& body, const std::string& timescale = "(TIMESCALE 1ps)") {
  return "(DELAYFILE\n(SDFVERSION \"3.0\")\n(DESIGN \"t\")\n" + timescale + "\n(CELL\n(CELLTYPE \"t\")\n(INSTANCE)\n(DELAY\n(ABSOLUTE\n" +
         body + "\n)\n)\n)\n)\n";
}

}  // namespace

TEST(Sdf, Rc1InterconnectEqualsTheHandCalculation) {
  // rc1.spef: one resistor of 924.622 ohm from in to s1, and s1's pin load of 2 fF, no wire capacitance.
  const auto trees = rc::read_spef_file(test::source_dir() + "/tests/cases/rc/rc1.spef");
  const double hand_ps = 924.622 * 2.0 * 1e-3;  // T_D = R C, ohm * fF = 1e-3 ps
  const auto sdf = sdf::read_sdf(sdf::write_sdf(tree_of(trees)), "rc1.sdf");
  EXPECT_EQ(sdf.design, "rc1");
  EXPECT_EQ(sdf.celltype, "rc1");
  EXPECT_EQ(sdf.instance, "");
  EXPECT_DOUBLE_EQ(sdf.timescale_ps, 1.0);
  ASSERT_EQ(sdf.interconnects.size(), 1u);
  const auto& ic = sdf.interconnects[0];
  EXPECT_EQ(ic.from, "in");
  EXPECT_EQ(ic.to, "s1");
  std::cout.precision(10);
  std::cout << "rc1: INTERCONNECT in s1 = " << ic.rise_ps[1] << " ps, hand calculation R*C = " << hand_ps << " ps\n";
  for (int k = 0; k < 3; ++k) {
    EXPECT_NEAR(ic.rise_ps[k], hand_ps, 1e-12 * hand_ps);
    EXPECT_NEAR(ic.fall_ps[k], hand_ps, 1e-12 * hand_ps);
  }
}

TEST(Sdf, CarriesTdAndNotTheFiftyPercentEstimate) {
  const auto trees = rc::read_spef_file(test::source_dir() + "/tests/cases/rc/unbal_17_s3.spef");
  const auto& tree = tree_of(trees);
  const auto delays = rc::elmore(tree);
  const auto sdf = sdf::read_sdf(sdf::write_sdf(tree), "unbal_17_s3.sdf");
  ASSERT_EQ(sdf.interconnects.size(), delays.size());
  for (size_t i = 0; i < delays.size(); ++i) {
    EXPECT_EQ(sdf.interconnects[i].to, delays[i].sink);
    EXPECT_NEAR(sdf.interconnects[i].rise_ps[2], delays[i].td_ps, 1e-10 * delays[i].td_ps);
    EXPECT_NEAR(sdf.interconnects[i].fall_ps[0], delays[i].td_ps, 1e-10 * delays[i].td_ps);
    EXPECT_GT(sdf.interconnects[i].rise_ps[1], delays[i].t50_est_ps * 1.4);
  }
}

TEST(Sdf, DriverIsTheArgumentGivenToTheSpefWriter) {
  auto tree = test::with_driver("t");
  test::add(tree, "s1", 0, 100, 1, 2, true);
  test::add(tree, "s2", 0, 200, 1, 2, true);
  const rc::SpefDriver cell{"u1:QN", true};
  const auto sdf = sdf::read_sdf(sdf::write_sdf(tree, cell), "t.sdf");
  ASSERT_EQ(sdf.interconnects.size(), 2u);
  for (const auto& ic : sdf.interconnects) EXPECT_EQ(ic.from, "u1/QN");
  EXPECT_NE(rc::write_spef(tree, cell).find("*I u1:QN O"), std::string::npos);
}

TEST(Sdf, ReadsTimescaleSingleValuesAndComments) {
  const auto sdf = sdf::read_sdf("// a comment line\n" + wrap("(INTERCONNECT in s1 (0.0018) (0.002:0.0025:0.003)) // after", "(TIMESCALE 1 ns)"), "t.sdf");
  ASSERT_EQ(sdf.interconnects.size(), 1u);
  EXPECT_NEAR(sdf.interconnects[0].rise_ps[0], 1.8, 1e-12);
  EXPECT_NEAR(sdf.interconnects[0].rise_ps[2], 1.8, 1e-12);
  EXPECT_NEAR(sdf.interconnects[0].fall_ps[1], 2.5, 1e-12);
  EXPECT_NEAR(sdf::read_sdf(wrap("(INTERCONNECT in s1 (7))", "(TIMESCALE 100ps)"), "t.sdf").interconnects[0].fall_ps[0], 700, 1e-9);
}

TEST(Sdf, RefusesGarbledFilesWithTheirLine) {
  const std::vector<std::pair<std::string, std::string>> garbled = {
      {"an unclosed list", wrap("(INTERCONNECT in s1 (1:1:1) (1:1:1)")},
      {"a garbled number", wrap("(INTERCONNECT in s1 (1:1..5:1) (1:1:1))")},
      {"an empty value", wrap("(INTERCONNECT in s1 () ())")},
      {"two fields", wrap("(INTERCONNECT in s1 (1:1) (1:1))")},
      {"three values", wrap("(INTERCONNECT in s1 (1) (1) (1))")},
      {"an IOPATH", wrap("(IOPATH A Y (1) (1))")},
      {"INCREMENT", "(DELAYFILE\n(SDFVERSION \"3.0\")\n(DESIGN \"t\")\n(TIMESCALE 1ps)\n(CELL\n(CELLTYPE \"t\")\n(INSTANCE)\n(DELAY\n(INCREMENT\n(INTERCONNECT in s1 (1) (1))\n)\n)\n)\n)\n"},
      {"no timescale", wrap("(INTERCONNECT in s1 (1) (1))", "")},
      {"a bad timescale", wrap("(INTERCONNECT in s1 (1) (1))", "(TIMESCALE 2ps)")},
      {"no INTERCONNECT", wrap("")},
      {"text after the end", wrap("(INTERCONNECT in s1 (1) (1))") + "(CELL)"},
      {"not SDF at all", "*SPEF \"IEEE 1481-1998\"\n"},
      {"an empty file", ""},
  };
  for (const auto& [what, text] : garbled) {
    std::cout << "garbled SDF: " << what << "\n";
    EXPECT_THROW(sdf::read_sdf(text, "t.sdf"), InputError) << what;
  }
  try {
    sdf::read_sdf(wrap("(INTERCONNECT in s1 (1:1..5:1) (1:1:1))"), "t.sdf");
  } catch (const InputError& e) {
    EXPECT_EQ(e.line(), 10);
  }
}

TEST(Sdf, RefusesTheCommittedGarbledFileAtItsLine) {
  const std::string path = test::source_dir() + "/tests/cases/sdf/unbal_05_r2_garbled.sdf";
  try {
    sdf::read_sdf_file(path);
    ADD_FAILURE() << "the garbled SDF was read";
  } catch (const InputError& e) {
    std::cout << "refused: " << e.what() << "\n";
    EXPECT_EQ(e.line(), 17);
  }
  EXPECT_THROW(sdf::read_sdf_file(path + ".absent"), InputError);
}
