// Markdown tables and SVG charts
#pragma once
#include <string>

#include "report/histogram.hpp"

namespace tla::report {

std::string markdown_table(const HistogramTable& t);
std::string svg_chart(const HistogramTable& t);

// Show a figure
std::string markdown_image(const std::string& alt, const std::string& file);

// Tabulate tla bench's figures
std::string bench_table(const std::string& text, const std::string& file);

}  // namespace tla::report
