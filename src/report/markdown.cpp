// Markdown tables and SVG charts
#include "report/markdown.hpp"

#include <algorithm>
#include <cstdio>
#include <map>
#include <sstream>

#include "util/error.hpp"

namespace tla::report {

namespace {
std::string num(double v, const char* fmt = "%.3f") {
  char b[32];
  std::snprintf(b, sizeof b, fmt, v);
  return b;
}
}  // namespace

std::string markdown_table(const HistogramTable& t) {
  // Write heading and rows
  std::ostringstream o;
  const double w = (t.hi - t.lo) / t.bins;
  o << "| " << t.title << " | sinks | min | median | max |";
  for (int b = 0; b < t.bins; ++b)
    o << " " << (b == 0 ? "<" + num(t.lo + w, "%.2f") : b == t.bins - 1 ? ">=" + num(t.lo + b * w, "%.2f") : num(t.lo + b * w, "%.2f")) << " |";
  o << "\n|---|---:|---:|---:|---:|";
  for (int b = 0; b < t.bins; ++b) o << "---:|";
  o << "\n";
  for (size_t g = 0; g < t.groups.size(); ++g) {
    long n = 0;
    for (long c : t.counts[g]) n += c;
    o << "| " << t.groups[g] << " | " << n << " | " << num(t.min[g]) << " | " << num(t.median[g]) << " | " << num(t.max[g]) << " |";
    for (long c : t.counts[g]) o << " " << (c ? std::to_string(c) : "") << " |";
    o << "\n";
  }
  return o.str();
}

std::string svg_chart(const HistogramTable& t) {
  const int width = 640, row_h = 60, left = 150, top = 30;
  const int height = top + row_h * static_cast<int>(t.groups.size()) + 56;
  long most = 1;
  for (const auto& row : t.counts)
    for (long c : row) most = std::max(most, c);
  const double bw = static_cast<double>(width - left - 20) / t.bins;
  std::ostringstream o;
  o << "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"" << width << "\" height=\"" << height
    << "\" font-family=\"sans-serif\" font-size=\"11\">\n";
  o << "<text x=\"10\" y=\"18\" font-size=\"13\">" << t.title << " (bars: sinks per bin)</text>\n";

  // Draw each group's bars
  for (size_t g = 0; g < t.groups.size(); ++g) {
    const int base = top + row_h * static_cast<int>(g + 1) - 8;
    o << "<text x=\"10\" y=\"" << base - 4 << "\">" << t.groups[g] << "</text>\n";
    for (int b = 0; b < t.bins; ++b) {
      const double h = (row_h - 14) * static_cast<double>(t.counts[g][b]) / most;
      o << "<rect x=\"" << num(left + b * bw, "%.1f") << "\" y=\"" << num(base - h, "%.1f") << "\" width=\""
        << num(bw - 1, "%.1f") << "\" height=\"" << num(h, "%.1f") << "\" fill=\"#4a72b0\"/>\n";
    }
    o << "<line x1=\"" << left << "\" y1=\"" << base << "\" x2=\"" << width - 20 << "\" y2=\"" << base << "\" stroke=\"#888\"/>\n";
  }
  const int axis_y = top + row_h * static_cast<int>(t.groups.size()) + 8;
  for (int b = 0; b <= t.bins; b += std::max(1, t.bins / 6))
    o << "<text x=\"" << num(left + b * bw, "%.1f") << "\" y=\"" << axis_y + 10 << "\">" << num(t.lo + b * (t.hi - t.lo) / t.bins, "%.2f") << "</text>\n";

  // Label the clipped end bins
  const double w = (t.hi - t.lo) / t.bins;
  o << "<text x=\"" << left << "\" y=\"" << axis_y + 26 << "\">clipped end bins: the first holds all below " << num(t.lo + w, "%.2f")
    << ", the last all from " << num(t.hi - w, "%.2f") << "</text>\n";
  o << "</svg>\n";
  return o.str();
}

std::string markdown_image(const std::string& alt, const std::string& file) { return "![" + alt + "](" + file + ")\n"; }

std::string bench_table(const std::string& text, const std::string& file) {
  // Gather the figures
  std::map<std::string, std::pair<std::string, long>> figures;
  std::istringstream in(text);
  std::string line;
  long n = 0;
  while (std::getline(in, line)) {
    ++n;
    const auto equals = line.find(" = ");
    if (equals == std::string::npos || line.rfind("note:", 0) == 0) continue;
    figures[line.substr(0, equals)] = {line.substr(equals + 3), n};
  }
  const auto figure = [&](const std::string& name) {
    const auto it = figures.find(name);
    if (it == figures.end()) throw InputError(file, n, "the benchmark's output has no " + name);
    double v = 0;
    if (!parse_number(it->second.first, v) || v < 0) throw InputError(file, it->second.second, "garbled " + name + " '" + it->second.first + "'");
    return v;
  };

  // Write a row a case
  std::ostringstream o;
  o << "| case | nets | nodes | sinks | tla read + T_D, s | OpenSTA read_spef, s | ratio |\n|---|---:|---:|---:|---:|---:|---:|\n";
  for (const char* c : {"one_net", "split"}) {
    const std::string p = std::string(c) + "_";
    o << "| " << (p == "one_net_" ? "one net" : "split") << " | " << num(figure(p + "nets"), "%.0f") << " | "
      << num(figure(p + "nodes"), "%.0f") << " | " << num(figure(p + "sinks"), "%.0f") << " | " << num(figure(p + "tla_read_td_s"))
      << " | " << num(figure(p + "sta_read_spef_s")) << " | " << num(figure(p + "ratio")) << " |\n";
  }
  return o.str();
}

}  // namespace tla::report
