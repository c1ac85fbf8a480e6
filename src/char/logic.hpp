// Liberty expressions
#pragma once
#include <map>
#include <set>
#include <string>
#include <vector>

namespace tla::chr {

// Liberty writes not as ! or ', and as &, * or a space, or as | or +, and xor as ^.
bool evaluate(const std::string& expression, const std::map<std::string, bool>& values);

// Refuse unknown names
void check_names(const std::string& expression, const std::set<std::string>& known, const std::string& where);

// The rows run in binary order with the first input most significant, "-" standing for every input the enable
// does not depend on.
std::vector<std::string> latch_statetable(const std::vector<std::string>& inputs, const std::string& enable, const std::string& data_in);

}  // namespace tla::chr
