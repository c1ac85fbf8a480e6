// NLDM tables
#pragma once
#include <string>
#include <vector>

namespace tla::liberty {

struct Table {
  std::vector<double> index_1;
  std::vector<double> index_2;
  std::vector<std::vector<double>> values;

  void check(const std::string& what) const;
  // Interpolate as STA does, linearly past the last index.
  double lookup(double x1, double x2) const;
};

}  // namespace tla::liberty
