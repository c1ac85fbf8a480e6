// NLDM tables
#include "liberty/table.hpp"

#include <algorithm>

#include "util/error.hpp"

namespace tla::liberty {

namespace {

// Find x's interval
size_t interval(const std::vector<double>& axis, double x) {
  const auto it = std::upper_bound(axis.begin(), axis.end(), x);
  if (it == axis.begin()) return 0;
  return std::min(static_cast<size_t>(it - axis.begin()) - 1, axis.size() - 2);
}

}  // namespace

void Table::check(const std::string& what) const {
  for (const auto* axis : {&index_1, &index_2}) {
    if (axis->size() < 2) throw InputError(what, 0, "an index of fewer than two points");
    for (size_t i = 1; i < axis->size(); ++i)
      if (!((*axis)[i] > (*axis)[i - 1])) throw InputError(what, 0, "an index that does not rise");
  }
  if (values.size() != index_1.size()) throw InputError(what, 0, "values do not match index_1");
  for (const auto& row : values)
    if (row.size() != index_2.size()) throw InputError(what, 0, "a row of values does not match index_2");
}

double Table::lookup(double x1, double x2) const {
  const size_t i = interval(index_1, x1), j = interval(index_2, x2);
  const double a = (x1 - index_1[i]) / (index_1[i + 1] - index_1[i]);
  const double b = (x2 - index_2[j]) / (index_2[j + 1] - index_2[j]);
  return (1 - a) * (1 - b) * values[i][j] + a * (1 - b) * values[i + 1][j] + (1 - a) * b * values[i][j + 1] +
         a * b * values[i + 1][j + 1];
}

}  // namespace tla::liberty
