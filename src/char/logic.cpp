// Liberty expressions
#include "char/logic.hpp"

#include <cctype>
#include <algorithm>
#include <functional>

#include "util/error.hpp"

namespace tla::chr {

namespace {

class Parser {
 public:
  Parser(const std::string& text, std::function<bool(const std::string&)> lookup) : text_(text), lookup_(std::move(lookup)) {}

  bool parse() {
    const bool v = parse_or();
    skip();
    if (pos_ != text_.size()) fail("unexpected '" + std::string(1, text_[pos_]) + "'");
    return v;
  }

 private:
  void skip() {
    while (pos_ < text_.size() && text_[pos_] == ' ') ++pos_;
  }
  bool at(char c) {
    skip();
    return pos_ < text_.size() && text_[pos_] == c;
  }
  [[noreturn]] void fail(const std::string& what) const { throw InputError(text_, 0, "garbled expression: " + what); }

  bool parse_or() {
    bool v = parse_and();
    while (at('|') || at('+')) {
      ++pos_;
      const bool r = parse_and();
      v = v || r;
    }
    return v;
  }
  bool starts_operand() {
    skip();
    if (pos_ >= text_.size()) return false;
    const char c = text_[pos_];
    return c == '!' || c == '(' || c == '_' || std::isalnum(static_cast<unsigned char>(c));
  }
  bool parse_and() {
    bool v = parse_xor();
    while (true) {
      if (at('&') || at('*')) {
        ++pos_;
      } else if (!starts_operand()) {
        break;
      }
      const bool r = parse_xor();
      v = v && r;
    }
    return v;
  }
  bool parse_xor() {
    bool v = parse_unary();
    while (at('^')) {
      ++pos_;
      const bool r = parse_unary();
      v = v != r;
    }
    return v;
  }
  bool parse_unary() {
    if (at('!')) {
      ++pos_;
      return !parse_unary();
    }
    bool v = parse_primary();
    while (at('\'')) {
      ++pos_;
      v = !v;
    }
    return v;
  }
  bool parse_primary() {
    skip();
    if (pos_ >= text_.size()) fail("ends early");
    if (text_[pos_] == '(') {
      ++pos_;
      const bool v = parse_or();
      if (!at(')')) fail("missing ')'");
      ++pos_;
      return v;
    }
    const size_t start = pos_;
    while (pos_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[pos_])) || text_[pos_] == '_')) ++pos_;
    const std::string name = text_.substr(start, pos_ - start);
    if (name.empty()) fail("expected a name at '" + text_.substr(start) + "'");
    if (name == "0") return false;
    if (name == "1") return true;
    return lookup_(name);
  }

  const std::string& text_;
  std::function<bool(const std::string&)> lookup_;
  size_t pos_ = 0;
};

}  // namespace

bool evaluate(const std::string& expression, const std::map<std::string, bool>& values) {
  return Parser(expression, [&](const std::string& name) {
           const auto it = values.find(name);
           if (it == values.end()) throw InputError(expression, 0, "no value for '" + name + "'");
           return it->second;
         }).parse();
}

void check_names(const std::string& expression, const std::set<std::string>& known, const std::string& where) {
  try {
    Parser(expression, [&](const std::string& name) {
      if (!known.count(name)) throw InputError(where, 0, "expression '" + expression + "' names unknown '" + name + "'");
      return false;
    }).parse();
  } catch (const InputError& e) {
    if (e.file() == where) throw;
    throw InputError(where, 0, e.what());
  }
}

std::vector<std::string> latch_statetable(const std::vector<std::string>& inputs, const std::string& enable, const std::string& data_in) {
  const size_t n = inputs.size();
  if (n == 0 || n > 16) throw InputError(enable, 0, "a statetable needs 1 to 16 inputs");
  const auto values = [&](unsigned combo) {
    std::map<std::string, bool> v;
    for (size_t i = 0; i < n; ++i) v[inputs[i]] = (combo >> (n - 1 - i)) & 1u;
    return v;
  };

  // Find the enable's inputs
  std::vector<bool> depends(n, false);
  for (unsigned combo = 0; combo < (1u << n); ++combo)
    for (size_t i = 0; i < n; ++i)
      if (evaluate(enable, values(combo)) != evaluate(enable, values(combo ^ (1u << (n - 1 - i))))) depends[i] = true;

  // Write a row a combination
  std::vector<std::string> rows;
  for (unsigned combo = 0; combo < (1u << n); ++combo) {
    const auto v = values(combo);
    const bool open = evaluate(enable, v);
    std::string row;
    for (size_t i = 0; i < n; ++i) row += std::string(row.empty() ? "" : " ") + (!open && !depends[i] ? "-" : v.at(inputs[i]) ? "H" : "L");
    row += open ? std::string(" : - : ") + (evaluate(data_in, v) ? "H" : "L") : " : - : N";
    if (std::find(rows.begin(), rows.end(), row) == rows.end()) rows.push_back(row);
  }
  return rows;
}

}  // namespace tla::chr
