// The written wire models
#include "wire/written.hpp"

#include <filesystem>
#include <sstream>

#include "util/csv.hpp"
#include "util/error.hpp"

namespace fs = std::filesystem;

namespace tla::wire {

const std::string kLeftOutSuffix = ".left_out";

std::map<std::string, std::vector<WrittenSink>> read_wire_csv(const std::string& path) {
  if (!fs::exists(path)) throw InputError(path, 0, "no wire.csv (run tla wire)");
  const CsvTable t = read_result_csv(path);
  std::map<std::string, std::vector<WrittenSink>> out;
  for (size_t i = 0; i < t.rows.size(); ++i) {
    WrittenSink s;
    s.sink = t.cell(i, "sink");
    s.model = t.cell(i, "model");
    s.m1_ps = t.number(i, "m1_ps");
    if (!s.refused()) {
      s.t50_ps = t.number(i, "t50_ps");
      s.t1090_ps = t.number(i, "t1090_ps");
      if (s.t50_ps < 0 || s.t1090_ps < 0) throw InputError(path, t.lines[i], "a negative step figure");
    }
    auto& sinks = out[t.cell(i, "tree")];
    for (const auto& other : sinks)
      if (other.sink == s.sink) throw InputError(path, t.lines[i], "sink " + s.sink + " stands twice");
    sinks.push_back(s);
  }
  if (out.empty()) throw InputError(path, 0, "no wire model");
  return out;
}

std::string model_path(const std::string& wire_dir, const std::string& tree) { return wire_dir + "/" + tree + ".sp"; }

ModelState model_state(const std::string& wire_dir, const std::string& tree) {
  const std::string path = model_path(wire_dir, tree);
  const bool written = fs::exists(path), left_out = fs::exists(path + kLeftOutSuffix);
  if (written && left_out) throw InputError(path, 0, "both the model and its left-out copy are there");
  return written ? ModelState::written : left_out ? ModelState::left_out : ModelState::absent;
}

bool has_transfer(const std::string& wire_file, const std::string& tree) {
  return read_text_file(wire_file).find(".subckt " + tree + "_transfer ") != std::string::npos;
}

std::vector<std::string> transfer_ports(const std::string& text, const std::string& tree, const std::string& file) {
  const std::string head = ".subckt " + tree + "_transfer ";
  const auto at = text.find(head);
  if (at == std::string::npos) return {};
  if (at > 0 && text[at - 1] != '\n') throw InputError(file, 0, "the transfer part's .subckt line does not start a line");

  // Read the line and its continuations
  std::vector<std::string> words;
  std::istringstream lines(text.substr(at + head.size()));
  std::string line;
  bool first = true;
  while (std::getline(lines, line)) {
    if (!first && (line.empty() || line[0] != '+')) break;
    std::istringstream in(first ? line : line.substr(1));
    for (std::string w; in >> w;) words.push_back(w);
    first = false;
  }
  if (words.empty() || words.front() != "in") throw InputError(file, 0, tree + "_transfer does not take in first");
  return std::vector<std::string>(words.begin() + 1, words.end());
}

}  // namespace tla::wire
