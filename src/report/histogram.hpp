// Histograms of per-sink ratios
#pragma once
#include <string>
#include <vector>

namespace tla::report {

struct Sample {
  std::string group;
  double value = 0;
};

// The first and last bins also hold the values below lo and above hi.
struct HistogramTable {
  std::string title;
  double lo = 0, hi = 0;
  int bins = 0;
  std::vector<std::string> groups;
  std::vector<std::vector<long>> counts;
  std::vector<double> min, median, max;
};

HistogramTable make_histogram(const std::string& title, const std::vector<Sample>& samples, double lo, double hi, int bins);

// Group depths by twos
std::string depth_group(int depth);
std::string branch_group(int branch_nodes);

}  // namespace tla::report
