#pragma once
// NLDM tables and the bilinear lookup that STA does on them, with linear extrapolation past the last index.
#include <string>
#include <vector>

namespace tla::liberty {

struct Table {
  std::vector<double> index_1;  // input_net_transition, ps
  std::vector<double> index_2;  // total_output_net_capacitance, fF
  std::vector<std::vector<double>> values;  // [index_1][index_2]

  // Refuses an axis of fewer than two points, not strictly rising, or values of the wrong shape.
  void check(const std::string& what) const;
  double lookup(double x1, double x2) const;
};

}  // namespace tla::liberty
