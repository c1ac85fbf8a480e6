#pragma once
// Histograms of per-sink ratios (ln(2)*T_D/t50 and T_D/t50) by a grouping of the sinks (depth, branching,
// family), counted with Boost.Histogram.
#include <string>
#include <vector>

namespace tla::report {

struct Sample {
  std::string group;  // the sink's group label, e.g. "depth 4-7"
  double value = 0;   // the ratio
};

struct HistogramTable {
  std::string title;
  double lo = 0, hi = 0;                 // ratio range of the regular bins
  int bins = 0;
  std::vector<std::string> groups;       // in first-seen order
  std::vector<std::vector<long>> counts; // [group][bin], bins below lo and above hi in the first and last
  std::vector<double> min, median, max;  // per group
};

HistogramTable make_histogram(const std::string& title, const std::vector<Sample>& samples, double lo, double hi, int bins);

// Group labels: depth in powers of two (1, 2-3, 4-7, ...), branch nodes 0, 1, 2, 3+.
std::string depth_group(int depth);
std::string branch_group(int branch_nodes);

}  // namespace tla::report
