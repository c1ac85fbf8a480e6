#pragma once
// Liberty's Boolean expressions (function, next_state, when): ! and ' for not, & * and a space for and, | +
// for or, ^ for xor, 0 and 1, parentheses. An unknown name or a garbled expression is an InputError.
#include <map>
#include <set>
#include <string>
#include <vector>

namespace tla::chr {

bool evaluate(const std::string& expression, const std::map<std::string, bool>& values);

// Refuses an expression that names anything outside known.
void check_names(const std::string& expression, const std::set<std::string>& known, const std::string& where);

// Rows of a Liberty statetable for a latch over inputs, in binary order with the first input most significant:
// "L H : - : H" while enable holds, the state being data_in, and "H - : - : N" (no change) where it does not,
// with "-" for every input the enable does not depend on.
std::vector<std::string> latch_statetable(const std::vector<std::string>& inputs, const std::string& enable, const std::string& data_in);

}  // namespace tla::chr
