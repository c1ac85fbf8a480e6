// Words and letters of text
#pragma once
#include <string>
#include <vector>

namespace tla {

// The words of a line, split at blanks.
std::vector<std::string> words_of(const std::string& line);

std::string lower_case(std::string text);

}  // namespace tla
