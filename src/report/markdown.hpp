#pragma once
// Markdown tables and a plain SVG bar chart of a histogram table.
#include <string>

#include "report/histogram.hpp"

namespace tla::report {

std::string markdown_table(const HistogramTable& t);
std::string svg_chart(const HistogramTable& t);

}  // namespace tla::report
