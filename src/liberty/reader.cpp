// Liberty reader
#include "liberty/reader.hpp"

#include <fstream>
#include <map>
#include <sstream>

#include "util/error.hpp"

namespace tla::liberty {

namespace {

struct Token {
  enum Kind { kWord, kString, kPunct, kEnd } kind = kEnd;
  std::string text;
  long line = 0;
};

class Lexer {
 public:
  Lexer(const std::string& text, const std::string& file) : text_(text), file_(file) {}

  Token next() {
    skip();
    Token t;
    t.line = line_;
    if (pos_ >= text_.size()) return t;
    const char c = text_[pos_];
    if (c == '"') {
      t.kind = Token::kString;
      for (++pos_; pos_ < text_.size() && text_[pos_] != '"'; ++pos_) {
        // Continue past a backslash
        if (text_[pos_] == '\\' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '\n') {
          ++line_;
          ++pos_;
          continue;
        }
        if (text_[pos_] == '\n') throw InputError(file_, t.line, "a string runs past the end of its line");
        t.text += text_[pos_];
      }
      if (pos_ >= text_.size()) throw InputError(file_, t.line, "a string is not closed");
      ++pos_;
      return t;
    }
    if (std::string("(){};:,").find(c) != std::string::npos) {
      t.kind = Token::kPunct;
      t.text = c;
      ++pos_;
      return t;
    }
    t.kind = Token::kWord;
    while (pos_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[pos_])) &&
           std::string("(){};:,\"\\").find(text_[pos_]) == std::string::npos)
      t.text += text_[pos_++];
    if (t.text.empty()) throw InputError(file_, line_, std::string("unexpected character '") + c + "'");
    return t;
  }

 private:
  // Skip blanks and comments
  void skip() {
    while (pos_ < text_.size()) {
      const char c = text_[pos_];
      if (c == '\n') {
        ++line_;
        ++pos_;
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++pos_;
      } else if (c == '\\' && pos_ + 1 < text_.size() && (text_[pos_ + 1] == '\n' || text_[pos_ + 1] == '\r')) {
        ++pos_;
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
        const long start = line_;
        const auto end = text_.find("*/", pos_ + 2);
        if (end == std::string::npos) throw InputError(file_, start, "a comment is not closed");
        for (size_t k = pos_; k < end; ++k)
          if (text_[k] == '\n') ++line_;
        pos_ = end + 2;
      } else {
        return;
      }
    }
  }

  const std::string& text_;
  const std::string& file_;
  size_t pos_ = 0;
  long line_ = 1;
};

struct Attribute {
  std::string name;
  std::vector<std::string> values;
  long line = 0;
};

struct Group {
  std::string name;
  std::vector<std::string> args;
  long line = 0;
  std::vector<Attribute> simple, complex;
  std::vector<Group> groups;

  const Attribute* find(const std::vector<Attribute>& list, const std::string& key) const {
    for (const auto& a : list)
      if (a.name == key) return &a;
    return nullptr;
  }
};

class Parser {
 public:
  Parser(const std::string& text, const std::string& file) : lexer_(text, file), file_(file) { advance(); }

  // Read to the closing brace
  void statements(Group& into, bool nested) {
    while (true) {
      if (token_.kind == Token::kEnd) {
        if (nested) throw InputError(file_, into.line, "group " + into.name + " is not closed");
        return;
      }
      if (token_.kind == Token::kPunct && token_.text == "}") {
        if (!nested) throw InputError(file_, token_.line, "a closing brace with no group open");
        advance();
        return;
      }
      statement(into);
    }
  }

 private:
  void advance() { token_ = lexer_.next(); }

  std::string value(const char* what) {
    if (token_.kind != Token::kWord && token_.kind != Token::kString)
      throw InputError(file_, token_.line, std::string("expected ") + what + ", found '" + token_.text + "'");
    std::string v = token_.text;
    advance();
    return v;
  }

  void expect(const char* punct) {
    if (token_.kind != Token::kPunct || token_.text != punct)
      throw InputError(file_, token_.line, std::string("expected '") + punct + "', found '" + token_.text + "'");
    advance();
  }

  void statement(Group& into) {
    const long line = token_.line;
    if (token_.kind != Token::kWord) throw InputError(file_, line, "expected a name, found '" + token_.text + "'");
    const std::string name = token_.text;
    advance();
    // Read an attribute or group
    if (token_.kind == Token::kPunct && token_.text == ":") {
      advance();
      Attribute a{name, {value("a value")}, line};
      expect(";");
      into.simple.push_back(a);
      return;
    }
    expect("(");
    std::vector<std::string> args;
    while (!(token_.kind == Token::kPunct && token_.text == ")")) {
      if (!args.empty()) expect(",");
      args.push_back(value("an argument"));
    }
    advance();
    if (token_.kind == Token::kPunct && token_.text == "{") {
      advance();
      Group g;
      g.name = name;
      g.args = args;
      g.line = line;
      statements(g, true);
      into.groups.push_back(std::move(g));
      return;
    }
    expect(";");
    into.complex.push_back({name, args, line});
  }

  Lexer lexer_;
  const std::string& file_;
  Token token_;
};

std::vector<double> numbers(const std::string& list, const std::string& file, long line) {
  std::vector<double> out;
  const auto last = list.find_last_not_of(" \t");
  if (last != std::string::npos && list[last] == ',') throw InputError(file, line, "a list of numbers ends in a comma");
  std::stringstream in(list);
  std::string item;
  while (std::getline(in, item, ',')) {
    const auto first = item.find_first_not_of(" \t");
    const auto last = item.find_last_not_of(" \t");
    double v = 0;
    if (first == std::string::npos || !parse_number(item.substr(first, last - first + 1), v))
      throw InputError(file, line, "'" + item + "' in a list of numbers does not parse");
    out.push_back(v);
  }
  return out;
}

double number_of(const Attribute& a, const std::string& file) {
  double v = 0;
  if (a.values.size() != 1 || !parse_number(a.values[0], v)) throw InputError(file, a.line, a.name + " is not a number");
  return v;
}

struct Templates {
  std::map<std::string, std::pair<std::vector<double>, std::vector<double>>> axes;
};

Table table_of(const Group& g, const Templates& templates, const std::string& file) {
  Table t;
  const auto axis = [&](const char* key, std::vector<double>& into, bool second) {
    if (const Attribute* a = g.find(g.complex, key)) {
      if (a->values.size() != 1) throw InputError(file, a->line, std::string(key) + " takes one quoted list");
      into = numbers(a->values[0], file, a->line);
      return;
    }
    const auto it = g.args.empty() ? templates.axes.end() : templates.axes.find(g.args[0]);
    if (it == templates.axes.end()) throw InputError(file, g.line, g.name + " has no " + key + " and no known lu_table_template");
    into = second ? it->second.second : it->second.first;
  };
  axis("index_1", t.index_1, false);
  axis("index_2", t.index_2, true);
  const Attribute* values = g.find(g.complex, "values");
  if (!values) throw InputError(file, g.line, g.name + " has no values");
  for (const auto& row : values->values) t.values.push_back(numbers(row, file, values->line));
  try {
    t.check(g.name);
  } catch (const InputError& e) {
    // Keep only the check's reason, because it names the table as its file.
    const std::string what = e.what(), prefix = g.name + ":0: ";
    throw InputError(file, g.line, g.name + ": " + (what.rfind(prefix, 0) == 0 ? what.substr(prefix.size()) : what));
  }
  return t;
}

std::string text_of(const Group& g, const std::string& key) {
  const Attribute* a = g.find(g.simple, key);
  return a ? a->values.at(0) : "";
}

Timing timing_of(const Group& g, const Templates& templates, const std::string& file) {
  Timing t;
  t.line = g.line;
  t.related_pin = text_of(g, "related_pin");
  t.timing_type = text_of(g, "timing_type");
  t.timing_sense = text_of(g, "timing_sense");
  t.when = text_of(g, "when");
  if (t.related_pin.empty()) throw InputError(file, g.line, "a timing group without related_pin");
  for (const auto& sub : g.groups) {
    if (sub.name == "cell_rise") t.cell_rise = table_of(sub, templates, file);
    else if (sub.name == "cell_fall") t.cell_fall = table_of(sub, templates, file);
    else if (sub.name == "rise_transition") t.rise_transition = table_of(sub, templates, file);
    else if (sub.name == "fall_transition") t.fall_transition = table_of(sub, templates, file);
  }
  return t;
}

Pin pin_of(const Group& g, const Templates& templates, const std::string& file) {
  Pin p;
  if (g.args.size() != 1) throw InputError(file, g.line, "a pin group names one pin");
  p.name = g.args[0];
  p.line = g.line;
  p.direction = text_of(g, "direction");
  p.function = text_of(g, "function");
  p.state_function = text_of(g, "state_function");
  p.clock = text_of(g, "clock") == "true";
  for (const auto& a : g.simple) {
    if (a.name == "capacitance") p.capacitance = number_of(a, file);
    else if (a.name == "rise_capacitance") p.rise_capacitance = number_of(a, file);
    else if (a.name == "fall_capacitance") p.fall_capacitance = number_of(a, file);
    else if (a.name == "max_capacitance") p.max_capacitance = number_of(a, file);
  }
  for (const auto& sub : g.groups)
    if (sub.name == "timing") p.timings.push_back(timing_of(sub, templates, file));
  return p;
}

}  // namespace

Library read_library(const std::string& text, const std::string& file) {
  Group top;
  top.line = 1;
  Parser(text, file).statements(top, false);
  if (top.groups.size() != 1 || top.groups[0].name != "library" || top.groups[0].args.size() != 1 || !top.simple.empty() ||
      !top.complex.empty())
    throw InputError(file, top.groups.empty() ? 1 : top.groups[0].line, "the file must hold one library group and nothing else");
  const Group& g = top.groups[0];
  Library lib;
  lib.name = g.args[0];
  lib.file = file;
  lib.line = g.line;

  // Refuse other units
  for (const auto& a : g.simple) {
    lib.attributes.emplace_back(a.name, a.values.at(0));
    if (a.name == "time_unit" && a.values[0] != "1ps") throw InputError(file, a.line, "time_unit " + a.values[0] + ", not 1ps");
  }
  const Attribute* cap_unit = g.find(g.complex, "capacitive_load_unit");
  if (!cap_unit || cap_unit->values.size() != 2 || cap_unit->values[0] != "1" || cap_unit->values[1] != "ff")
    throw InputError(file, cap_unit ? cap_unit->line : g.line, "capacitive_load_unit must be (1,ff)");
  lib.capacitive_load_unit = "1,ff";
  if (!g.find(g.simple, "time_unit")) throw InputError(file, g.line, "no time_unit");

  // Read the table templates
  Templates templates;
  for (const auto& sub : g.groups) {
    if (sub.name != "lu_table_template" || sub.args.size() != 1) continue;
    auto& axes = templates.axes[sub.args[0]];
    if (const Attribute* a = sub.find(sub.complex, "index_1")) axes.first = numbers(a->values.at(0), file, a->line);
    if (const Attribute* a = sub.find(sub.complex, "index_2")) axes.second = numbers(a->values.at(0), file, a->line);
  }

  // Read cells and pins
  for (const auto& sub : g.groups) {
    if (sub.name != "cell") continue;
    if (sub.args.size() != 1) throw InputError(file, sub.line, "a cell group names one cell");
    Cell c;
    c.name = sub.args[0];
    c.line = sub.line;
    if (const Attribute* a = sub.find(sub.simple, "area")) c.area = number_of(*a, file);
    for (const auto& pin : sub.groups)
      if (pin.name == "pin") c.pins.push_back(pin_of(pin, templates, file));
    lib.cells.push_back(std::move(c));
  }
  if (lib.cells.empty()) throw InputError(file, g.line, "the library holds no cell");
  return lib;
}

Library read_library_file(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, "cannot open the library");
  std::stringstream s;
  s << in.rdbuf();
  return read_library(s.str(), path);
}

const Timing& find_timing(const Library& library, const std::string& cell, const std::string& pin, const std::string& related_pin) {
  const std::string file = library.file.empty() ? "library " + library.name : library.file;
  const Timing* found = nullptr;
  long nearest = library.line;
  for (const auto& c : library.cells) {
    if (c.name != cell) continue;
    nearest = c.line;
    for (const auto& p : c.pins) {
      if (p.name != pin) continue;
      nearest = p.line;
      for (const auto& t : p.timings) {
        if (t.related_pin != related_pin) continue;
        if (found) throw InputError(file, t.line, cell + "/" + pin + " has two timing groups from " + related_pin);
        found = &t;
      }
    }
  }
  if (!found) throw InputError(file, nearest, "no timing group of " + cell + "/" + pin + " from " + related_pin);
  return *found;
}

}  // namespace tla::liberty
