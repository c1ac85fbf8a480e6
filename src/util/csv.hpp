#pragma once
// The project's CSV files: a header row, comma-separated, no quoting (names carry no commas).
#include <map>
#include <string>
#include <vector>

namespace tla {

struct CsvTable {
  std::string path;
  std::vector<std::string> columns;
  std::vector<std::vector<std::string>> rows;
  std::vector<long> lines;  // file line of each row, for error messages

  // Column index by name; a missing column is an InputError naming the file.
  size_t column(const std::string& name) const;
  const std::string& cell(size_t row, const std::string& name) const;
  // A number cell; a garbled one is an InputError with file and line.
  double number(size_t row, const std::string& name) const;
};

// Reads a CSV file; a missing file, an empty file or a row of the wrong width is an InputError.
CsvTable read_csv(const std::string& path);

// Writes rows under a header; the file is written to a temporary name and renamed, so it is whole or absent.
void write_csv(const std::string& path, const std::vector<std::string>& columns,
               const std::vector<std::vector<std::string>>& rows);

// Splits a line on commas.
std::vector<std::string> split_csv_line(const std::string& line);

// A number as the project writes it into files: enough digits to round-trip a double to 1e-12.
std::string format_number(double value);

// A number that reads back as the same double: format_number's text where that is exact, else the fewest of
// 13 to 17 significant digits that are. A file written with it holds its values bit for bit.
std::string format_exact(double value);

// The value as format_number writes it and a reader reads it back.
double rounded_number(double value);

// The whole text of a file; a file that cannot be read is an InputError.
std::string read_text_file(const std::string& path);

// Writes text to path through a temporary name and a rename; creates the parent folder.
void write_file_atomic(const std::string& path, const std::string& text);

}  // namespace tla
