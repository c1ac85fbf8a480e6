// Errors that name their place
#pragma once
#include <stdexcept>
#include <string>

namespace tla {

class InputError : public std::runtime_error {
 public:
  InputError(const std::string& file, long line, const std::string& what);
  const std::string& file() const { return file_; }
  long line() const { return line_; }
 private:
  std::string file_;
  long line_;
};

// A step that could not run is never a pass.
class RunError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// A run whose figures ask for the same point again with a longer stimulus, such as an output that had not settled.
class RetryError : public RunError {
 public:
  using RunError::RunError;
};

// Refuse trailing text and nan
bool parse_number(const std::string& text, double& value);

}  // namespace tla
