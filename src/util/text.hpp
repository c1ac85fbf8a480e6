// Words and letters of text
#pragma once
#include <string>
#include <vector>

namespace tla {

std::vector<std::string> words_of(const std::string& line);

std::string lower_case(std::string text);

}  // namespace tla
