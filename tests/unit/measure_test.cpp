// Parsing the proof session's output: good lines, failed measures, a tree over the point cap, a cut-off
// or short run, an unsettled sink, and garbled lines, which must fail.
#include <gtest/gtest.h>

#include "spice/measure.hpp"
#include "util/error.hpp"

using namespace tla;

namespace {
const std::vector<spice::TreeRequest> kReq{{"t1", {"s1", "s2"}, 100.0}};
std::string good(const std::string& points = "500", const std::string& t_last = "100", const std::string& e_end = "4.3E-14",
                 bool end = true) {
  return "BEGIN t1\nPOINTS t1 " + points + " " + t_last + "\n" + "RESULT t1 s1 1.5 1.0 0.1 3.0 " + e_end + "\n" +
         "RESULT t1 s2 2.5 failed 0.1 4.0 0\n" + (end ? "END t1\n" : "") + "DONE\n";
}
}  // namespace

TEST(ProofOutput, ReadsGoodAndFailed) {
  const auto rows = spice::parse_proof_output(good(), "out.log", kReq, 1000);
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].status, "ok");
  EXPECT_DOUBLE_EQ(rows[0].m1_ps, 1.5);
  EXPECT_DOUBLE_EQ(rows[0].t90_ps, 3.0);
  EXPECT_EQ(rows[0].points, 500);
  EXPECT_EQ(rows[1].status, "failed t50");
  EXPECT_EQ(rows[1].m1_ps, 0);  // never a default value for a failed sink
}

TEST(ProofOutput, TreeOverTheCapIsUnmeasured) {
  EXPECT_EQ(spice::parse_proof_output(good(), "o", kReq, 499)[0].status, "over_cap 500 points");
  EXPECT_EQ(spice::parse_proof_output(good(), "o", kReq, 500)[0].status, "ok");
}

TEST(ProofOutput, CutOffShortAndFailedRunsAreUnmeasured) {
  EXPECT_EQ(spice::parse_proof_output(good("500", "100", "0", false), "o", kReq, 1000)[0].status, "cut off (no END line)");
  EXPECT_NE(spice::parse_proof_output(good("500", "99.99"), "o", kReq, 1000)[0].status, "ok");
  EXPECT_EQ(spice::parse_proof_output(good("500", "99.9995"), "o", kReq, 1000)[0].status, "ok");  // printed to 6 digits
  EXPECT_EQ(spice::parse_proof_output(good("failed", "failed"), "o", kReq, 1000)[0].status, "tran failed");
  EXPECT_EQ(spice::parse_proof_output("", "o", kReq, 1000)[1].status, "no run");
}

TEST(ProofOutput, UnsettledSinkIsUnmeasured) {
  EXPECT_EQ(spice::parse_proof_output(good("500", "100", "1.1e-6"), "o", kReq, 1000)[0].status.rfind("not settled", 0), 0u);
  EXPECT_EQ(spice::parse_proof_output(good("500", "100", "0.9e-6"), "o", kReq, 1000)[0].status, "ok");
}

TEST(ProofOutput, GarbledLinesFail) {
  EXPECT_THROW(spice::parse_proof_output("POINTS t1 500\n", "o", kReq, 10), InputError);
  EXPECT_THROW(spice::parse_proof_output("RESULT t1 s1 1.5 1.0x 0.1 3.0 0\n", "o", kReq, 10), InputError);
  EXPECT_THROW(spice::parse_proof_output("RESULT t1 s1 1.5 1.0 0.1 3.0\n", "o", kReq, 10), InputError);
  EXPECT_THROW(spice::parse_proof_output("END\n", "o", kReq, 10), InputError);
}
