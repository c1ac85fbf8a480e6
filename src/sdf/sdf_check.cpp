// Checks of the written SDF
#include "sdf/sdf_check.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <regex>
#include <set>
#include <sstream>

#include "util/csv.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

namespace tla::sdf {

namespace {

std::string number(double v, int digits = 6) {
  std::ostringstream o;
  o.precision(digits);
  o << v;
  return o.str();
}

std::string percent(double v) { return format_fixed(v, 3) + "%"; }

const char* const kCorner[3] = {"min", "typ", "max"};

}  // namespace

SdfCheck check_sdf_values(const std::vector<SdfTreeExpect>& trees, const std::map<std::string, SdfFile>& files,
                          const std::vector<proof::MeasuredRow>& measured, const SdfLimits& limits) {
  SdfCheck out;
  std::map<std::pair<std::string, std::string>, const proof::MeasuredRow*> by_sink;
  for (const auto& m : measured) by_sink[{m.net, m.sink}] = &m;

  double m1_max = -1, margin_min = std::numeric_limits<double>::infinity();
  std::string m1_at, margin_at;
  int files_read = 0, sinks_checked = 0, sinks_missing = 0;

  for (const auto& tree : trees) {
    // Check the file's names
    const auto file = files.find(tree.name);
    if (file == files.end()) {
      out.misses.push_back("miss sdf_file " + tree.name + ": no SDF file");
      sinks_missing += static_cast<int>(tree.sinks.size());
      continue;
    }
    ++files_read;
    const SdfFile& sdf = file->second;
    if (sdf.design != tree.name || sdf.celltype != tree.name || !sdf.instance.empty())
      out.misses.push_back("miss sdf_design " + tree.name + ": " + sdf.path + " names DESIGN '" + sdf.design + "', CELLTYPE '" +
                           sdf.celltype + "', INSTANCE '" + sdf.instance + "'; the tree is the top cell " + tree.name);

    // Index the INTERCONNECTs by sink
    const std::set<std::string> sinks(tree.sinks.begin(), tree.sinks.end());
    std::map<std::string, const Interconnect*> by_to;
    for (const auto& ic : sdf.interconnects) {
      const std::string where = tree.name + "/" + ic.to + ": " + sdf.path + " line " + std::to_string(ic.line);
      if (!sinks.count(ic.to))
        out.misses.push_back("miss sdf_sink " + where + ", an INTERCONNECT to a pin that is no sink of the tree");
      else if (by_to.count(ic.to))
        out.misses.push_back("miss sdf_sink " + where + ", a second INTERCONNECT to the sink");
      else if (ic.from != tree.driver)
        out.misses.push_back("miss sdf_sink " + where + ", INTERCONNECT from " + ic.from + ", the tree's driver is " + tree.driver);
      else
        by_to[ic.to] = &ic;
    }

    // Judge each sink
    for (const auto& sink : tree.sinks) {
      const std::string where = tree.name + "/" + sink;
      const auto ic = by_to.find(sink);
      if (ic == by_to.end()) {
        if (!std::any_of(sdf.interconnects.begin(), sdf.interconnects.end(), [&](const Interconnect& i) { return i.to == sink; }))
          out.misses.push_back("miss sdf_sink " + where + ": no INTERCONNECT from " + tree.driver);
        ++sinks_missing;
        continue;
      }
      const auto row = by_sink.find({tree.name, sink});
      if (row == by_sink.end()) {
        out.unchecked.push_back(where + ": no row in measured.csv");
        continue;
      }
      const proof::MeasuredRow& m = *row->second;
      if (m.status != "ok") {
        out.unchecked.push_back(where + ": " + m.status);
        continue;
      }
      if (m.t_r_ps / m.t50_ps > limits.ramp_per_t50) {
        out.unchecked.push_back(where + ": t50 taken with a ramp longer than t50/" + number(1 / limits.ramp_per_t50));
        continue;
      }
      ++sinks_checked;

      // Take the worst value
      double error = -1, margin = std::numeric_limits<double>::infinity();
      std::string error_value, margin_value;
      for (int edge = 0; edge < 2; ++edge)
        for (int k = 0; k < 3; ++k) {
          const double v = edge == 0 ? ic->second->rise_ps[k] : ic->second->fall_ps[k];
          const std::string label = std::string(edge == 0 ? "rise " : "fall ") + kCorner[k] + " = " + number(v, 9) + " ps";
          const double e = std::abs(v - m.m1_ps) / m.m1_ps * 100, g = (v - m.t50_ps) / m.t50_ps * 100;
          if (e > error) {
            error = e;
            error_value = label;
          }
          if (g < margin) {
            margin = g;
            margin_value = label;
          }
        }

      // Keep worst, report misses
      if (error > m1_max) {
        m1_max = error;
        m1_at = where;
      }
      if (margin < margin_min) {
        margin_min = margin;
        margin_at = where;
      }
      if (error > limits.m1_pct)
        out.misses.push_back("miss sdf_m1 " + where + ": " + error_value + ", m1 = " + number(m.m1_ps, 9) + " ps, error = " +
                             percent(error) + " > " + percent(limits.m1_pct));
      if (margin < limits.t50_margin_pct)
        out.misses.push_back("miss sdf_t50 " + where + ": " + margin_value + " below t50 = " + number(m.t50_ps, 9) +
                             " ps, margin = " + percent(margin));
    }
  }

  // Put the figures in order
  const double nan = std::numeric_limits<double>::quiet_NaN();
  out.figures = {{"sdf_trees", static_cast<double>(files_read)},
                 {"sdf_sinks", static_cast<double>(sinks_checked)},
                 {"sdf_m1_error_max_pct", m1_max < 0 ? nan : m1_max},
                 {"sdf_t50_margin_min_pct", std::isinf(margin_min) ? nan : margin_min},
                 {"sdf_sinks_missing", static_cast<double>(sinks_missing)},
                 {"sdf_sinks_unchecked", static_cast<double>(out.unchecked.size())}};
  if (!m1_at.empty()) out.notes.push_back("worst SDF error against m1 at " + m1_at + ", least margin over t50 at " + margin_at);
  return out;
}

namespace {

struct StaBlock {
  bool ended = false;
  long annotated = -1, unannotated = -1;
  std::map<std::string, std::pair<std::string, std::vector<double>>> edges;
};

}  // namespace

void check_read_sdf_log(const std::string& text, const std::vector<SdfTreeExpect>& trees,
                        const std::map<std::string, SdfFile>& files, SdfCheck& check, const SdfLimits& limits) {
  std::vector<std::string> misses;
  std::map<std::string, StaBlock> blocks;
  std::string current;
  int warnings = 0, trees_read = 0, arcs_equal = 0;
  const std::regex totals(R"(^\s+(\d+)\s+(\d+)\s+(\d+)\s*$)");
  std::smatch m;
  std::istringstream in(text);
  std::string line;

  // Read the log's blocks
  while (std::getline(in, line)) {
    if (line.rfind("Warning", 0) == 0 || line.rfind("Error", 0) == 0) {
      ++warnings;
      misses.push_back("OpenSTA: " + line);
    } else if (line.rfind("tla_tree ", 0) == 0) {
      current = line.substr(9);
      blocks[current] = StaBlock{};
    } else if (line.rfind("tla_end ", 0) == 0) {
      if (line.substr(8) == current) blocks[current].ended = true;
      current.clear();
    } else if (current.empty()) {
      continue;
    } else if (std::regex_match(line, m, totals)) {
      blocks[current].annotated = std::stol(m[2]);
      blocks[current].unannotated = std::stol(m[3]);
    } else if (line.rfind("tla_edge ", 0) == 0) {
      // Read each tla_edge line
      const auto w = words_of(line);
      std::vector<double> values;
      bool ok = w.size() == 9 && w[3] == "rise" && w[6] == "fall";
      for (int i : {4, 5, 7, 8}) {
        double v = 0;
        ok = ok && parse_number(w[i], v);
        values.push_back(v * 1e12);
      }
      if (!ok) misses.push_back("miss sdf_sta " + current + ": unparsed line '" + line + "'");
      else blocks[current].edges[w[2]] = {w[1], values};
    }
  }

  // Check each tree's report
  for (const auto& tree : trees) {
    const auto b = blocks.find(tree.name);
    if (b == blocks.end() || !b->second.ended) {
      misses.push_back("miss sdf_sta " + tree.name + ": no whole report in the log");
      continue;
    }
    ++trees_read;
    const StaBlock& block = b->second;
    if (block.annotated < 0)
      misses.push_back("miss sdf_sta " + tree.name + ": no annotation report in the log");
    else if (block.annotated != static_cast<long>(tree.sinks.size()) || block.unannotated != 0)
      misses.push_back("miss sdf_sta " + tree.name + ": OpenSTA annotated " + std::to_string(block.annotated) + " net arcs, left " +
                       std::to_string(block.unannotated) + " unannotated; the tree has " + std::to_string(tree.sinks.size()) +
                       " sinks");
    const auto file = files.find(tree.name);
    for (const auto& sink : tree.sinks) {
      const std::string where = tree.name + "/" + sink;
      const auto edge = block.edges.find(sink);
      if (edge == block.edges.end()) {
        misses.push_back("miss sdf_sta " + where + ": OpenSTA reported no arc to the sink");
        continue;
      }
      if (edge->second.first != tree.driver) {
        misses.push_back("miss sdf_sta " + where + ": OpenSTA's arc starts at " + edge->second.first + ", the driver is " + tree.driver);
        continue;
      }
      if (file == files.end()) continue;
      const auto& ics = file->second.interconnects;
      const auto ic = std::find_if(ics.begin(), ics.end(), [&](const Interconnect& i) { return i.to == sink; });
      if (ic == ics.end()) continue;

      // Match OpenSTA to the file
      const double file_values[4] = {ic->rise_ps[0], ic->rise_ps[2], ic->fall_ps[0], ic->fall_ps[2]};
      const char* const names[4] = {"rise min", "rise max", "fall min", "fall max"};
      bool equal = true;
      for (int i = 0; i < 4; ++i) {
        const double held = edge->second.second[i], written = file_values[i];
        if (std::abs(held - written) > limits.sta_relative * std::abs(written)) {
          equal = false;
          misses.push_back("miss sdf_sta " + where + ": " + names[i] + " OpenSTA = " + number(held, 9) + " ps, file = " +
                           number(written, 9) + " ps");
        }
      }
      arcs_equal += equal;
    }
  }

  // Add the misses and figures
  check.misses.insert(check.misses.end(), misses.begin(), misses.end());
  check.figures.push_back({"sdf_sta_trees_read", static_cast<double>(trees_read)});
  check.figures.push_back({"sdf_sta_arcs_equal", static_cast<double>(arcs_equal)});
  check.figures.push_back({"sdf_sta_warnings", static_cast<double>(warnings)});
  check.figures.push_back({"sdf_sta_misses", static_cast<double>(misses.size())});
}

}  // namespace tla::sdf
