#include "util/csv.hpp"

#include <charconv>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "util/error.hpp"

namespace tla {

size_t CsvTable::column(const std::string& name) const {
  for (size_t i = 0; i < columns.size(); ++i)
    if (columns[i] == name) return i;
  throw InputError(path, 1, "no column '" + name + "' in the header");
}

const std::string& CsvTable::cell(size_t row, const std::string& name) const {
  return rows.at(row).at(column(name));
}

double CsvTable::number(size_t row, const std::string& name) const {
  double v = 0;
  const std::string& text = cell(row, name);
  if (!parse_number(text, v))
    throw InputError(path, lines.at(row), "column " + name + ": '" + text + "' is not a number");
  return v;
}

std::vector<std::string> split_csv_line(const std::string& line) {
  std::vector<std::string> out;
  std::string field;
  std::istringstream in(line);
  while (std::getline(in, field, ',')) out.push_back(field);
  if (!line.empty() && line.back() == ',') out.emplace_back();
  return out;
}

CsvTable read_csv(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, "cannot open the file");
  CsvTable t;
  t.path = path;
  std::string line;
  long n = 0;
  while (std::getline(in, line)) {
    ++n;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.empty()) continue;
    auto fields = split_csv_line(line);
    if (t.columns.empty()) {
      t.columns = fields;
      continue;
    }
    if (fields.size() != t.columns.size())
      throw InputError(path, n, "row has " + std::to_string(fields.size()) + " fields, the header " +
                                    std::to_string(t.columns.size()));
    t.rows.push_back(std::move(fields));
    t.lines.push_back(n);
  }
  if (t.columns.empty()) throw InputError(path, 0, "the file is empty");
  return t;
}

void write_file_atomic(const std::string& path, const std::string& text) {
  namespace fs = std::filesystem;
  const fs::path p(path);
  if (p.has_parent_path()) fs::create_directories(p.parent_path());
  const std::string tmp = path + ".tmp";
  {
    std::ofstream out(tmp, std::ios::binary);
    if (!out) throw RunError("cannot write " + tmp);
    out << text;
    if (!out) throw RunError("cannot write " + tmp);
  }
  fs::rename(tmp, p);
}

void write_csv(const std::string& path, const std::vector<std::string>& columns,
               const std::vector<std::vector<std::string>>& rows) {
  std::ostringstream out;
  for (size_t i = 0; i < columns.size(); ++i) out << (i ? "," : "") << columns[i];
  out << "\n";
  for (const auto& r : rows) {
    for (size_t i = 0; i < r.size(); ++i) out << (i ? "," : "") << r[i];
    out << "\n";
  }
  write_file_atomic(path, out.str());
}

std::string format_number(double value) {
  char buf[64];
  std::snprintf(buf, sizeof buf, "%.12g", value);
  return buf;
}

namespace {

bool reads_back(const char* text, double value) {
  double back = 0;
  const char* end = text + std::char_traits<char>::length(text);
  const auto [stop, error] = std::from_chars(text, end, back);
  return error == std::errc() && stop == end && back == value;
}

}  // namespace

std::string format_exact(double value) {
  char buf[64];
  for (int digits : {12, 13, 14, 15, 16, 17}) {
    std::snprintf(buf, sizeof buf, "%.*g", digits, value);
    if (reads_back(buf, value)) return buf;
  }
  return buf;
}

double rounded_number(double value) {
  double out = 0;
  parse_number(format_number(value), out);
  return out;
}

std::string read_text_file(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw InputError(path, 0, "cannot read the file");
  std::stringstream s;
  s << in.rdbuf();
  return s.str();
}

}  // namespace tla
