// OpenSTA logs
#include "logs/sta_log.hpp"

#include <cmath>
#include <regex>
#include <sstream>

#include "util/error.hpp"

namespace tla::logs {

namespace {
struct Block {
  bool ended = false;
  std::string wire, unannotated, partial;
};
}  // namespace

StaLogCheck check_read_views_log(const std::string& text, const std::vector<StaTreeExpect>& expected) {
  StaLogCheck out;
  std::map<std::string, Block> blocks;
  std::string current;
  std::istringstream in(text);
  std::string line;
  const std::regex wire(R"(^\s*Wire capacitance:\s*(\S+))"), unann(R"(^Found (\S+) unannotated drivers)"),
      partial(R"(^Found (\S+) partially unannotated drivers)");
  std::smatch m;

  // Read each tree's block
  while (std::getline(in, line)) {
    if (line.rfind("Warning", 0) == 0 || line.rfind("Error", 0) == 0) {
      ++out.warnings;
      out.misses.push_back("OpenSTA: " + line);
    } else if (line.rfind("tla_tree ", 0) == 0) {
      current = line.substr(9);
      blocks[current] = Block{};
    } else if (line.rfind("tla_end ", 0) == 0) {
      if (line.substr(8) == current) blocks[current].ended = true;
      current.clear();
    } else if (!current.empty() && std::regex_search(line, m, wire)) {
      blocks[current].wire = m[1];
    } else if (!current.empty() && std::regex_search(line, m, partial)) {
      blocks[current].partial = m[1];
    } else if (!current.empty() && std::regex_search(line, m, unann)) {
      blocks[current].unannotated = m[1];
    }
  }

  // Check each tree's block
  for (const auto& e : expected) {
    const auto it = blocks.find(e.name);
    if (it == blocks.end() || !it->second.ended) {
      out.misses.push_back("miss sta " + e.name + ": no whole report in the log");
      continue;
    }
    const Block& b = it->second;
    double c = 0;
    if (!parse_number(b.wire, c)) {
      out.misses.push_back("miss sta " + e.name + ": no wire capacitance reported");
      continue;
    }
    if (std::abs(c - e.c_wire_ff) > 1e-5 * std::max(1.0, e.c_wire_ff))
      out.misses.push_back("miss sta " + e.name + ": OpenSTA holds " + b.wire + " fF of wire, the tree " + std::to_string(e.c_wire_ff));
    if (b.unannotated != "0" || b.partial != "0")
      out.misses.push_back("miss sta " + e.name + ": unannotated drivers " + b.unannotated + ", partially " + b.partial);
    ++out.trees_read;
  }
  return out;
}

double read_spef_seconds(const std::string& text, const std::string& file) {
  std::istringstream in(text);
  std::string line;
  long n = 0, seconds_line = 0;
  double seconds = -1;
  int annotation_lines = 0;
  bool ended = false;
  const std::regex figure(R"(^tla_read_spef_seconds (\S+)$)"), drivers(R"(^Found (\S+) (partially )?unannotated drivers)");
  std::smatch m;

  // Take time and annotation
  while (std::getline(in, line)) {
    ++n;
    if (line.rfind("Warning", 0) == 0 || line.rfind("Error", 0) == 0) throw InputError(file, n, "OpenSTA: " + line);
    if (std::regex_search(line, m, figure)) {
      if (!parse_number(m[1], seconds) || seconds < 0) throw InputError(file, n, "garbled read_spef time '" + m[1].str() + "'");
      seconds_line = n;
    } else if (std::regex_search(line, m, drivers)) {
      if (m[1] != "0") throw InputError(file, n, "OpenSTA left drivers unannotated: " + line);
      ++annotation_lines;
    } else if (line == "tla_end") {
      ended = true;
    }
  }

  // Refuse a log cut short
  if (!seconds_line) throw InputError(file, n, "no read_spef time in the log");
  if (annotation_lines != 2) throw InputError(file, n, "no whole parasitic annotation report in the log");
  if (!ended) throw InputError(file, n, "the log ends before tla_end");
  return seconds;
}

}  // namespace tla::logs
