// Tests of the SDF checks
#include <gtest/gtest.h>

#include <algorithm>

#include "sdf/sdf_check.hpp"

using namespace tla;

namespace {

// Tree t: driver in, sinks s1 and s2. Proof: s1 m1 10 ps, t50 9.95 ps; s2 m1 20 ps, t50 14 ps.
const std::vector<sdf::SdfTreeExpect> kTrees{{"t", "in", {"s1", "s2"}}};

sdf::Interconnect interconnect(const std::string& to, double value_ps, const std::string& from = "in") {
  sdf::Interconnect ic;
  ic.from = from;
  ic.to = to;
  for (int k = 0; k < 3; ++k) ic.rise_ps[k] = ic.fall_ps[k] = value_ps;
  return ic;
}

std::map<std::string, sdf::SdfFile> files(const std::vector<sdf::Interconnect>& ics) {
  sdf::SdfFile f;
  f.path = "t.sdf";
  f.design = f.celltype = "t";
  f.timescale_ps = 1;
  f.interconnects = ics;
  return {{"t", f}};
}

proof::MeasuredRow row(const std::string& sink, double m1, double t50) {
  proof::MeasuredRow r;
  r.net = "t";
  r.sink = sink;
  r.status = "ok";
  r.t_r_ps = t50 / 1000;
  r.stages = 1;
  r.m1_ps = m1;
  r.t50_ps = t50;
  return r;
}

const std::vector<proof::MeasuredRow> kProof{row("s1", 10, 9.95), row("s2", 20, 14)};

double figure(const sdf::SdfCheck& c, const std::string& name) {
  for (const auto& [n, v] : c.figures)
    if (n == name) return v;
  ADD_FAILURE() << "no figure " << name;
  return 0;
}

bool says(const sdf::SdfCheck& c, const std::string& text) {
  return std::any_of(c.misses.begin(), c.misses.end(), [&](const std::string& m) { return m.rfind(text, 0) == 0; });
}

void print(const sdf::SdfCheck& c) {
  for (const auto& m : c.misses) std::cout << "  " << m << "\n";
  for (const auto& m : c.unchecked) std::cout << "  unchecked " << m << "\n";
}

}  // namespace

TEST(SdfCheck, ValuesAtTheProofPass) {
  const auto c = sdf::check_sdf_values(kTrees, files({interconnect("s1", 10), interconnect("s2", 20)}), kProof);
  print(c);
  EXPECT_TRUE(c.misses.empty());
  EXPECT_FALSE(c.failed_run());
  EXPECT_EQ(figure(c, "sdf_sinks"), 2);
  EXPECT_NEAR(figure(c, "sdf_m1_error_max_pct"), 0, 1e-12);
  EXPECT_NEAR(figure(c, "sdf_t50_margin_min_pct"), (10 - 9.95) / 9.95 * 100, 1e-9);
}

TEST(SdfCheck, ValueJustUnderItsT50Fails) {
  // 9.9499 ps lies 0.5% from m1, inside the 1% band, and 0.001% under t50.
  const auto c = sdf::check_sdf_values(kTrees, files({interconnect("s1", 9.9499), interconnect("s2", 20)}), kProof);
  print(c);
  EXPECT_TRUE(says(c, "miss sdf_t50 t/s1:"));
  EXPECT_FALSE(says(c, "miss sdf_m1"));
  EXPECT_LT(figure(c, "sdf_t50_margin_min_pct"), 0);
  // At t50 exactly, it holds.
  EXPECT_TRUE(sdf::check_sdf_values(kTrees, files({interconnect("s1", 9.95), interconnect("s2", 20)}), kProof).misses.empty());
}

TEST(SdfCheck, ValueJustPastOnePercentOfM1Fails) {
  for (const double value : {20.2002, 19.7998}) {
    const auto c = sdf::check_sdf_values(kTrees, files({interconnect("s1", 10), interconnect("s2", value)}), kProof);
    print(c);
    EXPECT_TRUE(says(c, "miss sdf_m1 t/s2:")) << value;
    EXPECT_FALSE(says(c, "miss sdf_t50")) << value;
    EXPECT_GT(figure(c, "sdf_m1_error_max_pct"), 1);
  }
  for (const double value : {20.1998, 19.8002})
    EXPECT_TRUE(sdf::check_sdf_values(kTrees, files({interconnect("s1", 10), interconnect("s2", value)}), kProof).misses.empty())
        << value;
}

TEST(SdfCheck, EveryOneOfTheSixValuesIsJudged) {
  for (int edge = 0; edge < 2; ++edge)
    for (int k = 0; k < 3; ++k) {
      auto ic = interconnect("s2", 20);
      (edge == 0 ? ic.rise_ps : ic.fall_ps)[k] = 20.3;
      const auto c = sdf::check_sdf_values(kTrees, files({interconnect("s1", 10), ic}), kProof);
      EXPECT_TRUE(says(c, "miss sdf_m1 t/s2:")) << edge << " " << k;
    }
}

TEST(SdfCheck, WorstAndLeastArePickedInBothOrders) {
  // Errors 0.3% at s1 and 0.6% at s2, margins over t50 of 0.8% at s1 and 43.7% at s2, then the sinks swapped.
  const auto a = sdf::check_sdf_values(kTrees, files({interconnect("s1", 10.03), interconnect("s2", 20.12)}), kProof);
  EXPECT_NEAR(figure(a, "sdf_m1_error_max_pct"), 0.6, 1e-9);
  ASSERT_EQ(a.notes.size(), 1u);
  EXPECT_EQ(a.notes[0], "worst SDF error against m1 at t/s2, least margin over t50 at t/s1");
  const std::vector<proof::MeasuredRow> swapped{row("s1", 20, 14), row("s2", 10, 9.95)};
  const auto b = sdf::check_sdf_values(kTrees, files({interconnect("s1", 20.12), interconnect("s2", 10.03)}), swapped);
  EXPECT_NEAR(figure(b, "sdf_m1_error_max_pct"), 0.6, 1e-9);
  EXPECT_EQ(b.notes[0], "worst SDF error against m1 at t/s1, least margin over t50 at t/s2");
  EXPECT_NEAR(figure(a, "sdf_t50_margin_min_pct"), figure(b, "sdf_t50_margin_min_pct"), 1e-12);
}

TEST(SdfCheck, SdfMissingASinkFails) {
  const auto c = sdf::check_sdf_values(kTrees, files({interconnect("s1", 10)}), kProof);
  print(c);
  EXPECT_TRUE(says(c, "miss sdf_sink t/s2: no INTERCONNECT from in"));
  EXPECT_EQ(figure(c, "sdf_sinks_missing"), 1);
  EXPECT_FALSE(sdf::check_sdf_values(kTrees, {}, kProof).misses.empty());
}

TEST(SdfCheck, StrayRepeatedAndWronglyDrivenInterconnectsFail) {
  const auto stray = sdf::check_sdf_values(
      kTrees, files({interconnect("s1", 10), interconnect("s2", 20), interconnect("s3", 20)}), kProof);
  EXPECT_TRUE(says(stray, "miss sdf_sink t/s3:"));
  const auto repeated = sdf::check_sdf_values(
      kTrees, files({interconnect("s1", 10), interconnect("s2", 20), interconnect("s2", 20)}), kProof);
  EXPECT_TRUE(says(repeated, "miss sdf_sink t/s2:"));
  const auto driver = sdf::check_sdf_values(kTrees, files({interconnect("s1", 10), interconnect("s2", 20, "u1/QN")}), kProof);
  EXPECT_TRUE(says(driver, "miss sdf_sink t/s2:"));
  EXPECT_EQ(figure(driver, "sdf_sinks_missing"), 1);
  auto renamed = files({interconnect("s1", 10), interconnect("s2", 20)});
  renamed["t"].design = "u";
  EXPECT_TRUE(says(sdf::check_sdf_values(kTrees, renamed, kProof), "miss sdf_design t:"));
}

TEST(SdfCheck, UnmeasuredSinksAreNeverAPass) {
  const auto sdf = files({interconnect("s1", 10), interconnect("s2", 20)});
  const auto none = sdf::check_sdf_values(kTrees, sdf, {row("s1", 10, 9.95)});
  EXPECT_TRUE(none.failed_run());
  EXPECT_EQ(figure(none, "sdf_sinks_unchecked"), 1);
  auto failed = kProof;
  failed[1] = proof::MeasuredRow{"t", "s2", "ngspice stopped", 0, 0.01, 1, 0, 0, 0, 0, 0, "", "", ""};
  EXPECT_TRUE(sdf::check_sdf_values(kTrees, sdf, failed).failed_run());
  auto long_ramp = kProof;
  long_ramp[1].t_r_ps = 14 / 50.0;
  EXPECT_TRUE(sdf::check_sdf_values(kTrees, sdf, long_ramp).failed_run());
}

namespace {

std::string edge_line(const std::string& sink, double rise_s, double fall_s, const std::string& from = "in") {
  const auto v = [](double x) {
    std::ostringstream o;
    o.precision(17);
    o << x;
    return o.str();
  };
  return "tla_edge " + from + " " + sink + " rise " + v(rise_s) + " " + v(rise_s) + " fall " + v(fall_s) + " " + v(fall_s) + "\n";
}

std::string log_block(const std::string& edges, const std::string& totals = "                                      2           2           0") {
  return "tla_tree t\n                                                          Not   \n"
         "Delay type                        Total    Annotated   Annotated\n"
         "----------------------------------------------------------------\n"
         "net arcs from primary inputs          2           2           0\n"
         "----------------------------------------------------------------\n" +
         totals + "\n\nUnannotated Arcs\n" + edges + "tla_end t\n";
}

// OpenSTA keeps 10 ps and 20 ps as floats: 9.9999999e-12 s and 1.9999999e-11 s.
const std::string kEdges = edge_line("s1", 9.99999993922529e-12, 9.99999993922529e-12) +
                           edge_line("s2", 1.999999987845058e-11, 1.999999987845058e-11);

sdf::SdfCheck log_check(const std::string& log) {
  sdf::SdfCheck c;
  sdf::check_read_sdf_log(log, kTrees, files({interconnect("s1", 10), interconnect("s2", 20)}), c);
  print(c);
  return c;
}

}  // namespace

TEST(SdfLog, CleanLogPasses) {
  const auto c = log_check("OpenSTA 3.1.0\n" + log_block(kEdges));
  EXPECT_TRUE(c.misses.empty());
  EXPECT_EQ(figure(c, "sdf_sta_trees_read"), 1);
  EXPECT_EQ(figure(c, "sdf_sta_arcs_equal"), 2);
  EXPECT_EQ(figure(c, "sdf_sta_misses"), 0);
}

TEST(SdfLog, AWarningOrErrorFails) {
  const auto c = log_check("Warning 190: t.sdf line 12, pin s9 not found.\n" + log_block(kEdges));
  EXPECT_EQ(figure(c, "sdf_sta_warnings"), 1);
  EXPECT_FALSE(c.misses.empty());
  EXPECT_EQ(figure(log_check("Error: 170 t.sdf line 17, syntax error\n"), "sdf_sta_warnings"), 1);
}

TEST(SdfLog, MissingReportOrUnannotatedArcFails) {
  EXPECT_TRUE(says(log_check(""), "miss sdf_sta t: no whole report"));
  std::string cut = log_block(kEdges);
  cut.resize(cut.find("tla_end"));
  EXPECT_TRUE(says(log_check(cut), "miss sdf_sta t: no whole report"));
  EXPECT_TRUE(says(log_check(log_block(kEdges, "                                      2           1           1")),
                   "miss sdf_sta t: OpenSTA annotated 1"));
  EXPECT_TRUE(says(log_check(log_block(kEdges, "")), "miss sdf_sta t: no annotation report"));
}

TEST(SdfLog, HeldValueUnequalToTheFileFails) {
  // One part in 1e5 off at s2's fall: far beyond a float's rounding.
  const auto c = log_check(log_block(edge_line("s1", 9.99999993922529e-12, 9.99999993922529e-12) +
                                     edge_line("s2", 1.999999987845058e-11, 2.00002e-11)));
  EXPECT_TRUE(says(c, "miss sdf_sta t/s2: fall min"));
  EXPECT_EQ(figure(c, "sdf_sta_arcs_equal"), 1);
  const auto missing = log_check(log_block(edge_line("s1", 9.99999993922529e-12, 9.99999993922529e-12)));
  EXPECT_TRUE(says(missing, "miss sdf_sta t/s2: OpenSTA reported no arc"));
  const auto driver = log_check(log_block(edge_line("s1", 9.99999993922529e-12, 9.99999993922529e-12) +
                                          edge_line("s2", 1.999999987845058e-11, 1.999999987845058e-11, "u1/QN")));
  EXPECT_TRUE(says(driver, "miss sdf_sta t/s2: OpenSTA's arc starts at u1/QN"));
}

TEST(SdfLog, UnparsedEdgeLineFails) {
  const auto c = log_check(log_block(kEdges + "tla_edge in s2 rise 2e-11 2e-11 fall x 2e-11\n"));
  EXPECT_TRUE(says(c, "miss sdf_sta t: unparsed line"));
}
