#pragma once
// Liberty's Boolean expressions (function, next_state, when): ! and ' for not, & * and a space for and, | +
// for or, ^ for xor, 0 and 1, parentheses. An unknown name or a garbled expression is an InputError.
#include <map>
#include <set>
#include <string>

namespace tla::chr {

bool evaluate(const std::string& expression, const std::map<std::string, bool>& values);

// Refuses an expression that names anything outside known.
void check_names(const std::string& expression, const std::set<std::string>& known, const std::string& where);

}  // namespace tla::chr
