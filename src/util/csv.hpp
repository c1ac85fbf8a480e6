#pragma once
// The project's CSV files: a header row, comma-separated, no quoting (names carry no commas). A file that tla
// writes and reads back ends in a line that counts its rows and holds the SHA-256 of everything above it, so a
// file that was cut, shortened or added to is refused when it is read.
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

// Writes a file that tla reads back: the rows under a header, then the end line. The file is written to a
// temporary name and renamed, so it is whole or absent. A field holding a comma or a line break is a RunError.
void write_result_csv(const std::string& path, const std::vector<std::string>& columns,
                      const std::vector<std::vector<std::string>>& rows);

// Reads a file that write_result_csv wrote. Besides read_csv's refusals: a file that does not end in its end
// line (cut inside a line or after one), an end line whose count differs from the rows above it, and rows whose
// digest differs from the end line's, each an InputError at the line where the file ends.
CsvTable read_result_csv(const std::string& path);

// The end line of a file whose text above it is given, with its line break.
std::string csv_end_line(const std::string& text_above);

// Text with its end line added: what write_result_csv writes for that text.
std::string with_end_line(const std::string& text);

// Reads a CSV file that has no end line, such as an input written by hand (the design's stimulus, pairing and
// drives); a missing file, an empty file or a row of the wrong width is an InputError.
CsvTable read_csv(const std::string& path);

// Writes rows under a header with no end line, through a temporary name and a rename.
void write_csv(const std::string& path, const std::vector<std::string>& columns,
               const std::vector<std::vector<std::string>>& rows);

// Splits a line on commas.
std::vector<std::string> split_csv_line(const std::string& line);

// A number as the project writes it into files: enough digits to round-trip a double to 1e-12.
std::string format_number(double value);

// A number with a fixed count of decimals, as the reports print it.
std::string format_fixed(double value, int digits);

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
