// CSV files and numbers as text
#include "util/csv.hpp"

#include <algorithm>
#include <charconv>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "util/digest.hpp"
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

namespace {

CsvTable parse_csv(const std::string& text, const std::string& path) {
  CsvTable t;
  t.path = path;
  std::istringstream in(text);
  std::string line;
  long n = 0;
  while (std::getline(in, line)) {
    ++n;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.empty()) continue;

    // Split the header and rows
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

std::string csv_text(const std::vector<std::string>& columns, const std::vector<std::vector<std::string>>& rows) {
  std::ostringstream out;
  const auto line = [&](const std::vector<std::string>& fields) {
    for (size_t i = 0; i < fields.size(); ++i) {
      if (fields[i].find_first_of(",\n\r") != std::string::npos)
        throw RunError("a CSV field holds a comma or a line break: '" + fields[i] + "'");
      out << (i ? "," : "") << fields[i];
    }
    out << "\n";
  };
  line(columns);
  for (const auto& r : rows) line(r);
  return out.str();
}

long count_lines(const std::string& text) { return static_cast<long>(std::count(text.begin(), text.end(), '\n')); }

}  // namespace

CsvTable read_csv(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, "cannot open the file");
  return parse_csv(read_text_file(path), path);
}

std::string csv_end_line(const std::string& text_above) {
  long rows = -1;
  std::istringstream in(text_above);
  for (std::string line; std::getline(in, line);)
    if (!line.empty() && line != "\r") ++rows;
  return "# end: rows " + std::to_string(std::max(rows, 0L)) + ", sha256 " + sha256_hex(text_above) + "\n";
}

std::string with_end_line(const std::string& text) { return text + csv_end_line(text); }

CsvTable read_result_csv(const std::string& path) {
  std::ifstream probe(path);
  if (!probe) throw InputError(path, 0, "cannot open the file");
  const std::string text = read_text_file(path);
  if (text.empty()) throw InputError(path, 0, "the file is empty");

  // Take the end line
  const long last = count_lines(text) + (text.back() == '\n' ? 0 : 1);
  if (text.back() != '\n') throw InputError(path, last, "the file ends inside this line: it was cut before its end line");
  const std::string body = text.substr(0, text.size() - 1);
  const size_t before = body.rfind('\n');
  const size_t from = before == std::string::npos ? 0 : before + 1;
  const std::string end_line = body.substr(from);
  static const std::regex end(R"(^# end: rows ([0-9]+), sha256 ([0-9a-f]{64})$)");
  std::smatch m;
  if (!std::regex_match(end_line, m, end))
    throw InputError(path, last, "this line is not the end line: the file was cut after it, or was not written by tla");

  // Check the count and digest
  const std::string above = text.substr(0, from);
  CsvTable t = parse_csv(above, path);
  double counted = 0;
  parse_number(m[1], counted);
  const double held = static_cast<double>(t.rows.size());
  if (counted != held)
    throw InputError(path, last, "the end line counts " + m[1].str() + " rows, the file holds " + std::to_string(t.rows.size()) +
                                     ": rows were " + (held < counted ? "removed" : "added"));
  if (sha256_hex(above) != m[2].str())
    throw InputError(path, last, "the rows above differ from the end line's digest: the file was changed after it was written");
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
  write_file_atomic(path, csv_text(columns, rows));
}

void write_result_csv(const std::string& path, const std::vector<std::string>& columns,
                      const std::vector<std::vector<std::string>>& rows) {
  write_file_atomic(path, with_end_line(csv_text(columns, rows)));
}

std::string format_number(double value) {
  char buf[64];
  std::snprintf(buf, sizeof buf, "%.12g", value);
  return buf;
}

std::string format_fixed(double value, int digits) {
  std::ostringstream o;
  o.setf(std::ios::fixed);
  o.precision(digits);
  o << value;
  return o.str();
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
