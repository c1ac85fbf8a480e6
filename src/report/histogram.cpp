// Histograms of per-sink ratios
#include "report/histogram.hpp"

#include <algorithm>
#include <boost/histogram.hpp>

namespace tla::report {

HistogramTable make_histogram(const std::string& title, const std::vector<Sample>& samples, double lo, double hi, int bins) {
  namespace bh = boost::histogram;
  HistogramTable t;
  t.title = title;
  t.lo = lo;
  t.hi = hi;
  t.bins = bins;
  for (const auto& s : samples)
    if (std::find(t.groups.begin(), t.groups.end(), s.group) == t.groups.end()) t.groups.push_back(s.group);
  // Order groups by number
  const auto first_number = [](const std::string& g) {
    const auto at = g.find_first_of("0123456789");
    return at == std::string::npos ? -1 : std::stoi(g.substr(at));
  };
  std::sort(t.groups.begin(), t.groups.end(), [&](const std::string& a, const std::string& b) {
    return std::make_pair(first_number(a), a) < std::make_pair(first_number(b), b);
  });

  // Count each group's bins
  auto h = bh::make_histogram(bh::axis::regular<>(bins, lo, hi), bh::axis::category<std::string>(t.groups));
  for (const auto& s : samples) h(s.value, s.group);
  for (size_t g = 0; g < t.groups.size(); ++g) {
    std::vector<long> row(bins, 0);
    for (int b = -1; b <= bins; ++b) {
      const long c = static_cast<long>(h.at(b, static_cast<int>(g)));
      row[std::clamp(b, 0, bins - 1)] += c;
    }
    t.counts.push_back(row);

    // Take minimum, median, maximum
    std::vector<double> v;
    for (const auto& s : samples)
      if (s.group == t.groups[g]) v.push_back(s.value);
    std::sort(v.begin(), v.end());
    t.min.push_back(v.front());
    t.max.push_back(v.back());
    const size_t n = v.size();
    t.median.push_back(n % 2 ? v[n / 2] : (v[n / 2 - 1] + v[n / 2]) / 2);
  }
  return t;
}

std::string depth_group(int depth) {
  if (depth <= 1) return "depth 1";
  int lo = 2;
  while (lo * 2 <= depth) lo *= 2;
  return "depth " + std::to_string(lo) + "-" + std::to_string(lo * 2 - 1);
}

std::string branch_group(int branch_nodes) {
  return branch_nodes >= 3 ? "branch nodes 3+" : "branch nodes " + std::to_string(branch_nodes);
}

}  // namespace tla::report
