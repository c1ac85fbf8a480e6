// CSV files and numbers as text
#pragma once
#include <map>
#include <string>
#include <vector>

namespace tla {

// The files have a header row and no quoting, because no name carries a comma.
struct CsvTable {
  std::string path;
  std::vector<std::string> columns;
  std::vector<std::vector<std::string>> rows;
  std::vector<long> lines;

  size_t column(const std::string& name) const;
  const std::string& cell(size_t row, const std::string& name) const;
  double number(size_t row, const std::string& name) const;
};

// Write and read results
void write_result_csv(const std::string& path, const std::vector<std::string>& columns,
                      const std::vector<std::vector<std::string>>& rows);

// A result file ends in a line that counts its rows and holds the SHA-256 of the text above it, so a file that was
// cut, shortened or added to is refused at the line where it ends.
CsvTable read_result_csv(const std::string& path);
std::string csv_end_line(const std::string& text_above);
std::string with_end_line(const std::string& text);

// Read hand-written inputs
CsvTable read_csv(const std::string& path);
void write_csv(const std::string& path, const std::vector<std::string>& columns,
               const std::vector<std::vector<std::string>>& rows);
std::vector<std::string> split_csv_line(const std::string& line);

// Write numbers
std::string format_number(double value);
std::string format_fixed(double value, int digits);
// A file written with format_exact holds its values bit for bit: it takes the fewest of 12 to 17 significant
// digits that read back as the same double.
std::string format_exact(double value);
double rounded_number(double value);

// Read and write files
std::string read_text_file(const std::string& path);
// The file is written to a temporary name and renamed, so it is whole or absent.
void write_file_atomic(const std::string& path, const std::string& text);

}  // namespace tla
