#pragma once
// Markdown tables and SVG charts of the report
#include <string>

#include "report/histogram.hpp"

namespace tla::report {

std::string markdown_table(const HistogramTable& t);
std::string svg_chart(const HistogramTable& t);

// A figure shown in the Markdown: ![alt](file), the file beside the report.
std::string markdown_image(const std::string& alt, const std::string& file);

// The read benchmark's table from the name = value lines of tla bench: per case (one net, split) the nets,
// nodes, sinks, read plus T_D, OpenSTA's read_spef and their ratio. A missing or garbled figure is refused.
std::string bench_table(const std::string& text, const std::string& file);

}  // namespace tla::report
