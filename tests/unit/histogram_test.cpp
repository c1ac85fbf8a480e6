// Tests of the histograms
#include <gtest/gtest.h>

#include "report/histogram.hpp"
#include "report/markdown.hpp"

using namespace tla;

TEST(Histogram, CountsByHand) {
  // Bins of 0.1 from 0.6 to 1.0: [0.6,0.7) [0.7,0.8) [0.8,0.9) [0.9,1.0); 0.55 folds into the first, 1.2 into the last.
  const std::vector<report::Sample> s{{"depth 1", 0.65}, {"depth 1", 0.72}, {"depth 1", 0.78}, {"depth 2-3", 0.95},
                                      {"depth 2-3", 0.55}, {"depth 2-3", 1.2}, {"depth 1", 0.81}};
  const auto h = report::make_histogram("ratio", s, 0.6, 1.0, 4);
  ASSERT_EQ(h.groups, (std::vector<std::string>{"depth 1", "depth 2-3"}));
  EXPECT_EQ(h.counts[0], (std::vector<long>{1, 2, 1, 0}));
  EXPECT_EQ(h.counts[1], (std::vector<long>{1, 0, 0, 2}));
  EXPECT_DOUBLE_EQ(h.median[0], (0.72 + 0.78) / 2);
  EXPECT_DOUBLE_EQ(h.min[1], 0.55);
  EXPECT_DOUBLE_EQ(h.max[1], 1.2);
  EXPECT_NE(report::markdown_table(h).find("| depth 1 | 4 |"), std::string::npos);
  EXPECT_NE(report::svg_chart(h).find("<svg"), std::string::npos);
  // The folded ends are labelled as clipped
  EXPECT_NE(report::svg_chart(h).find("clipped end bins: the first holds all below 0.70, the last all from 0.90"), std::string::npos);
}

TEST(Histogram, FigureShownAsAnImage) {
  EXPECT_EQ(report::markdown_image("T_D/t50 by family", "elmore_6.svg"), "![T_D/t50 by family](elmore_6.svg)\n");
}

TEST(Histogram, Groups) {
  EXPECT_EQ(report::depth_group(1), "depth 1");
  EXPECT_EQ(report::depth_group(3), "depth 2-3");
  EXPECT_EQ(report::depth_group(4), "depth 4-7");
  EXPECT_EQ(report::depth_group(39), "depth 32-63");
  EXPECT_EQ(report::branch_group(0), "branch nodes 0");
  EXPECT_EQ(report::branch_group(5), "branch nodes 3+");
}
