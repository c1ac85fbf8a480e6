// Tests of kit intake
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>

#include "char/catalogue.hpp"
#include "char/kit.hpp"
#include "liberty/writer.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

using namespace tla;

namespace {

std::string kit_netlist() { return chr::expand_env("$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp", "test"); }
std::string shipped() { return chr::expand_env("$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib", "test"); }

}  // namespace

TEST(Kit, PreparesTheBlockAndItsParasiticSubckts) {
  const std::string text = chr::prepare_cell(read_text_file(kit_netlist()), kit_netlist(), "DFFHQNx2_ASAP7_75t_R");
  // 15 PM_ subckts and the block itself
  EXPECT_EQ(std::count(text.begin(), text.end(), '\n') > 800, true);
  std::istringstream in(text);
  std::string line;
  int subckts = 0, devices = 0, straps = 0;
  while (std::getline(in, line)) {
    if (line.rfind(".subckt", 0) == 0) ++subckts;
    if (!line.empty() && (line[0] == 'M' || line[0] == 'm')) ADD_FAILURE() << "a device still named M: " << line;
    if (line.rfind("NM", 0) == 0) {
      ++devices;
      EXPECT_EQ(line.find(" W="), std::string::npos) << line;
      EXPECT_NE(line.find("nfin="), std::string::npos) << line;
    }
    if (std::regex_search(line, std::regex(R"(^r\S+ \S+ \S+ 1e-2 )"))) ++straps;
    EXPECT_EQ(line.find(" 1e-05 "), std::string::npos) << line;
  }
  EXPECT_EQ(subckts, 16);
  EXPECT_EQ(devices, 26);
  EXPECT_EQ(straps, 3);
}

TEST(Kit, RefusesAnAbsentCell) {
  EXPECT_THROW(chr::prepare_cell(read_text_file(kit_netlist()), kit_netlist(), "NOCELLx1_ASAP7_75t_R"), InputError);
  EXPECT_EQ(chr::subckt_ports(read_text_file(kit_netlist())).count("NOCELLx1_ASAP7_75t_R"), 0u);
}

TEST(Kit, RefusesASubcktTheFileLacks) {
  const std::string text =
      ".subckt CELLx1 VSS VDD A Y\nx_PM_CELLx1%A vss A N_1 PM_CELLx1%A\nM0 Y N_1 VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1\n.ends\n";
  EXPECT_THROW(chr::prepare_cell(text, "t.sp", "CELLx1"), InputError);
}

TEST(Kit, ReadsTheShippedHeaderAndMaxCapacitance) {
  const auto h = chr::read_shipped_header(shipped(), {"DFFHQNx2_ASAP7_75t_R", "DFFLQx4_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R"});
  EXPECT_EQ(h.simple.at("time_unit"), "1ps");
  EXPECT_DOUBLE_EQ(h.number("nom_voltage"), 0.7);
  EXPECT_DOUBLE_EQ(h.number("slew_lower_threshold_pct_rise"), 10);
  EXPECT_EQ(h.capacitive_load_unit, "1,ff");
  EXPECT_DOUBLE_EQ(h.max_capacitance.at("DFFHQNx2_ASAP7_75t_R").at("QN"), 92.16);
  EXPECT_DOUBLE_EQ(h.max_capacitance.at("DFFLQx4_ASAP7_75t_R").at("Q"), 184.32);
  EXPECT_DOUBLE_EQ(h.max_capacitance.at("SDFHx1_ASAP7_75t_R").at("QN"), 46.08);
  EXPECT_THROW(chr::read_shipped_header(shipped(), {"NOCELLx1_ASAP7_75t_R"}), InputError);
}

TEST(Kit, RefusesAHeaderWithoutAThreshold) {
  const std::string dir = test::temp_dir("kit");
  std::string text = "library (x) {\n  time_unit : \"1ps\";\n  capacitive_load_unit (1,ff);\n}\n";
  EXPECT_THROW(chr::read_shipped_header(test::write_temp(dir, "x.lib", text), {}), InputError);
  std::filesystem::remove_all(dir);
}

// The written library's header equals the shipped one on every attribute the characteriser reads.
TEST(Kit, WrittenHeaderEqualsTheShippedOne) {
  const auto h = chr::read_shipped_header(shipped(), {});
  liberty::Library lib;
  lib.name = "header_test";
  lib.comment = "test";
  for (const auto& a : chr::kHeaderAttributes) lib.attributes.emplace_back(a, h.simple.at(a));
  lib.capacitive_load_unit = h.capacitive_load_unit;
  lib.voltage_map = h.voltage_map;
  lib.voltage = h.number("nom_voltage");
  lib.temperature = h.number("nom_temperature");
  const std::string dir = test::temp_dir("header");
  const auto written = chr::read_shipped_header(test::write_temp(dir, "w.lib", liberty::write_library(lib)), {});
  for (const auto& a : chr::kHeaderAttributes) EXPECT_EQ(written.simple.at(a), h.simple.at(a)) << a;
  EXPECT_EQ(written.capacitive_load_unit, h.capacitive_load_unit);
  EXPECT_EQ(written.voltage_map, h.voltage_map);
  std::filesystem::remove_all(dir);
}

TEST(Kit, AreaFromTheLef) {
  const std::string lef = "MACRO AAx1\n  SIZE 1.134 BY 0.27 ;\nEND AAx1\nMACRO BBx1\n  CLASS CORE ;\nEND BBx1\n";
  EXPECT_NEAR(chr::lef_area(lef, "t.lef", "AAx1"), 0.30618, 1e-12);
  EXPECT_THROW(chr::lef_area(lef, "t.lef", "BBx1"), InputError);
  EXPECT_THROW(chr::lef_area(lef, "t.lef", "CCx1"), InputError);
}

namespace {

std::string header_fixture(const std::string& name) { return test::source_dir() + "/tests/cases/char/" + name; }

// The line and message of the header's refusal, or line -1 if it was read.
std::pair<long, std::string> header_refused(const std::string& path) {
  try {
    chr::read_shipped_header(path, {"FFx1"});
  } catch (const InputError& e) {
    return {e.line(), e.what()};
  }
  return {-1, ""};
}

}  // namespace

// Each bad value of the committed fixtures: refused by intake at its line of the shipped file.
TEST(KitHeader, EachBadValueIsRefusedAtItsLine) {
  const auto good = chr::read_shipped_header(header_fixture("header_good.lib"), {"FFx1"});
  EXPECT_DOUBLE_EQ(good.number("nom_voltage"), 0.7);
  EXPECT_EQ(good.lines.at("nom_voltage"), 16);
  EXPECT_DOUBLE_EQ(good.max_capacitance.at("FFx1").at("Q"), 46.08);
  const struct {
    const char* file;
    long line;
    const char* says;
  } cases[] = {{"header_garbled_derate.lib", 19, "slew_derate_from_library is not a number: '1.o'"},
               {"header_zero_derate.lib", 19, "slew_derate_from_library 0: a derate must lie over 0"},
               {"header_lower_over_upper.lib", 21, "slew_lower_threshold_pct_rise 95 is not under slew_upper_threshold_pct_rise 90"},
               {"header_threshold_150.lib", 13, "input_threshold_pct_rise 150: a threshold must lie between 0 and 100"},
               {"header_voltage_0.07.lib", 16, "nom_voltage 0.07 V lies outside the kit's supplies, 0.63 to 0.77 V"}};
  for (const auto& c : cases) {
    const auto [line, what] = header_refused(header_fixture(c.file));
    EXPECT_EQ(line, c.line) << c.file << ": " << what;
    EXPECT_NE(what.find(c.says), std::string::npos) << c.file << ": " << what;
    EXPECT_NE(what.find(c.file), std::string::npos) << what;
  }
}

TEST(KitHeader, JustInsideAndJustPastEachLimit) {
  const std::string text = read_text_file(header_fixture("header_good.lib"));
  const std::string dir = test::temp_dir("header");
  const auto line_with = [&](const std::string& from, const std::string& to) {
    std::string t = text;
    const auto at = t.find(from);
    if (at == std::string::npos) ADD_FAILURE() << from;
    t.replace(at, from.size(), to);
    return header_refused(test::write_temp(dir, "h.lib", t)).first;
  };
  // Thresholds: between 0 and 100, never at either
  EXPECT_EQ(line_with("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 99.999;"), -1);
  EXPECT_EQ(line_with("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 100;"), 13);
  EXPECT_EQ(line_with("output_threshold_pct_fall : 50;", "output_threshold_pct_fall : 0.001;"), -1);
  EXPECT_EQ(line_with("output_threshold_pct_fall : 50;", "output_threshold_pct_fall : 0;"), 17);
  EXPECT_EQ(line_with("output_threshold_pct_fall : 50;", "output_threshold_pct_fall : -5;"), 17);
  // Lower under upper on both edges; equal is refused
  EXPECT_EQ(line_with("slew_lower_threshold_pct_fall : 10;", "slew_lower_threshold_pct_fall : 89.999;"), -1);
  EXPECT_EQ(line_with("slew_lower_threshold_pct_fall : 10;", "slew_lower_threshold_pct_fall : 90;"), 20);
  EXPECT_EQ(line_with("slew_upper_threshold_pct_rise : 90;", "slew_upper_threshold_pct_rise : 10;"), 21);
  // Derate over 0 and at most 1
  EXPECT_EQ(line_with("slew_derate_from_library : 1;", "slew_derate_from_library : 0.0001;"), -1);
  EXPECT_EQ(line_with("slew_derate_from_library : 1;", "slew_derate_from_library : 1.0001;"), 19);
  EXPECT_EQ(line_with("slew_derate_from_library : 1;", "slew_derate_from_library : -0.5;"), 19);
  // The kit's supplies, 0.63 to 0.77 V
  EXPECT_EQ(line_with("nom_voltage : 0.7;", "nom_voltage : 0.63;"), -1);
  EXPECT_EQ(line_with("nom_voltage : 0.7;", "nom_voltage : 0.6299;"), 16);
  EXPECT_EQ(line_with("nom_voltage : 0.7;", "nom_voltage : 0.77;"), -1);
  EXPECT_EQ(line_with("nom_voltage : 0.7;", "nom_voltage : 0.7701;"), 16);
  // Garbled and missing values: at their line, or at the library group's when absent
  EXPECT_EQ(line_with("nom_temperature : 25;", "nom_temperature : 2x5;"), 15);
  EXPECT_EQ(line_with("nom_process : 1;", "nom_process : ;"), 14);
  EXPECT_EQ(line_with("  nom_voltage : 0.7;\n", ""), 2);
  // A quote that is not closed, at either end
  EXPECT_EQ(line_with("time_unit : \"1ps\";", "time_unit : \"1ps;"), 8);
  EXPECT_EQ(line_with("time_unit : \"1ps\";", "time_unit : 1ps\";"), 8);
  EXPECT_EQ(line_with("time_unit : \"1ps\";", "time_unit : 1ps;"), -1);
  std::filesystem::remove_all(dir);
}

// header.json is a file the tool writes; one whose values were changed afterwards is refused when tla char reads it.
TEST(KitHeader, HeaderJsonIsHeldToTheSameChecks) {
  const auto good = chr::read_shipped_header(header_fixture("header_good.lib"), {"FFx1"});
  const std::string dir = test::temp_dir("header-json");
  chr::write_header_json(dir + "/header.json", good, {{"FFx1", 0.3}});
  std::map<std::string, double> area;
  EXPECT_DOUBLE_EQ(chr::read_header_json(dir + "/header.json", area).number("nom_voltage"), 0.7);
  EXPECT_DOUBLE_EQ(area.at("FFx1"), 0.3);
  std::string text = read_text_file(dir + "/header.json");
  text.replace(text.find("\"input_threshold_pct_rise\": \"50\""), 32, "\"input_threshold_pct_rise\": \"150\"");
  test::write_temp(dir, "bad.json", text);
  try {
    chr::read_header_json(dir + "/bad.json", area);
    ADD_FAILURE() << "a threshold of 150 % was read";
  } catch (const InputError& e) {
    EXPECT_EQ(e.file(), dir + "/bad.json");
    EXPECT_NE(std::string(e.what()).find("input_threshold_pct_rise 150"), std::string::npos) << e.what();
  }
  std::filesystem::remove_all(dir);
}
