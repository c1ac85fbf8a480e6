// SDF of Elmore delays
#include "sdf/sdf.hpp"

#include <algorithm>
#include <cctype>
#include <regex>
#include <sstream>

#include "rc/elmore.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

namespace tla::sdf {

std::string sdf_pin(const std::string& spef_name) {
  std::string out = spef_name;
  for (char& c : out)
    if (c == ':') c = '/';
  return out;
}

std::string write_sdf(const rc::Tree& tree, const rc::SpefDriver& driver, const std::string& program) {
  std::ostringstream o;
  o << "(DELAYFILE\n"
    << "  (SDFVERSION \"3.0\")\n"
    << "  (DESIGN \"" << tree.name << "\")\n"
    << "  (DATE \"none\")\n"
    << "  (VENDOR \"TopologyLoadAudit\")\n"
    << "  (PROGRAM \"" << program << "\")\n"
    << "  (VERSION \"1\")\n"
    << "  (DIVIDER /)\n"
    << "  (TIMESCALE 1ps)\n"
    << "  (CELL\n"
    << "    (CELLTYPE \"" << tree.name << "\")\n"
    << "    (INSTANCE)\n"
    << "    (DELAY\n"
    << "      (ABSOLUTE\n";

  // Write T_D for every value
  const std::string from = sdf_pin(driver.name);
  for (const auto& d : rc::elmore(tree)) {
    const std::string v = format_number(d.td_ps), triple = "(" + v + ":" + v + ":" + v + ")";
    o << "        (INTERCONNECT " << from << " " << sdf_pin(d.sink) << " " << triple << " " << triple << ")\n";
  }
  o << "      )\n    )\n  )\n)\n";
  return o.str();
}

namespace {

// Hold a list or word
struct Item {
  std::string word;
  std::vector<Item> list;
  long line = 0;
  bool is_list() const { return word.empty(); }
  std::string head() const { return is_list() && !list.empty() && !list.front().is_list() ? list.front().word : ""; }
};

class Parser {
 public:
  Parser(const std::string& text, const std::string& file) : text_(text), file_(file) {}

  Item top() {
    skip_space();
    if (pos_ >= text_.size() || text_[pos_] != '(') fail("the file does not open with '('");
    Item out = parse_list();
    skip_space();
    if (pos_ < text_.size()) fail("text after the closing ')' of DELAYFILE");
    return out;
  }

  [[noreturn]] void fail(const std::string& what, long line = -1) const {
    throw InputError(file_, line < 0 ? line_ : line, what);
  }

 private:
  // Skip blanks and comments
  void skip_space() {
    while (pos_ < text_.size()) {
      if (text_.compare(pos_, 2, "//") == 0) {
        pos_ = std::min(text_.find('\n', pos_), text_.size());
      } else if (std::isspace(static_cast<unsigned char>(text_[pos_]))) {
        if (text_[pos_] == '\n') ++line_;
        ++pos_;
      } else {
        break;
      }
    }
  }

  Item parse_list() {
    Item out;
    out.line = line_;
    ++pos_;
    for (;;) {
      skip_space();
      if (pos_ >= text_.size()) fail("a '(' opened on line " + std::to_string(out.line) + " is never closed");
      const char c = text_[pos_];
      if (c == ')') {
        ++pos_;
        break;
      }
      if (c == '(') {
        out.list.push_back(parse_list());
        continue;
      }
      Item word;
      word.line = line_;
      // Take a string or word
      if (c == '"') {
        const size_t end = text_.find('"', pos_ + 1);
        if (end == std::string::npos || text_.find('\n', pos_) < end) fail("an unclosed string");
        word.word = text_.substr(pos_, end + 1 - pos_);
        pos_ = end + 1;
      } else {
        const size_t start = pos_;
        while (pos_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[pos_])) && text_[pos_] != '(' &&
               text_[pos_] != ')' && text_[pos_] != '"')
          ++pos_;
        word.word = text_.substr(start, pos_ - start);
      }
      out.list.push_back(word);
    }
    return out;
  }

  const std::string& text_;
  std::string file_;
  size_t pos_ = 0;
  long line_ = 1;
};

std::string unquote(const Item& item, const Parser& p) {
  const std::string& w = item.word;
  if (w.size() < 2 || w.front() != '"' || w.back() != '"') p.fail("expected a quoted string, found '" + w + "'", item.line);
  return w.substr(1, w.size() - 2);
}

const Item& only_argument(const Item& item, const Parser& p) {
  if (item.list.size() != 2 || item.list[1].is_list()) p.fail(item.head() + " takes exactly one word", item.line);
  return item.list[1];
}

double timescale_ps(const Item& item, const Parser& p) {
  std::string joined;
  for (size_t i = 1; i < item.list.size(); ++i) {
    if (item.list[i].is_list()) p.fail("TIMESCALE takes a number and a unit", item.line);
    joined += item.list[i].word;
  }
  static const std::regex form(R"(^(1|10|100)(\.0*)?(us|ns|ps)$)");
  std::smatch m;
  if (!std::regex_match(joined, m, form)) p.fail("TIMESCALE '" + joined + "' is not 1, 10 or 100 of us, ns or ps", item.line);
  const double unit = m[3] == "us" ? 1e6 : m[3] == "ns" ? 1e3 : 1.0;
  return std::stod(m[1]) * unit;
}

// Read (min:typ:max) or (value)
void rvalue(const Item& item, double scale, double out[3], const Parser& p) {
  std::string joined;
  for (const auto& part : item.list) {
    if (part.is_list()) p.fail("a delay value holds a list", item.line);
    joined += part.word;
  }
  std::vector<std::string> fields;
  std::stringstream in(joined);
  std::string field;
  while (std::getline(in, field, ':')) fields.push_back(field);
  if (!joined.empty() && joined.back() == ':') fields.push_back("");
  if (fields.size() != 1 && fields.size() != 3) p.fail("the delay value '(" + joined + ")' is neither (v) nor (min:typ:max)", item.line);
  for (size_t i = 0; i < 3; ++i) {
    double v = 0;
    const std::string& text = fields[fields.size() == 1 ? 0 : i];
    if (!parse_number(text, v)) p.fail("the delay value '(" + joined + ")' is not a number where one is needed", item.line);
    out[i] = v * scale;
  }
}

}  // namespace

SdfFile read_sdf(const std::string& text, const std::string& file) {
  Parser parser(text, file);
  const Item top = parser.top();
  if (top.head() != "DELAYFILE") parser.fail("the file is not a DELAYFILE", top.line);

  // Read header and CELL
  SdfFile out;
  out.path = file;
  bool version = false, cell_seen = false;
  for (size_t i = 1; i < top.list.size(); ++i) {
    const Item& item = top.list[i];
    const std::string key = item.head();
    if (key.empty()) parser.fail("DELAYFILE holds a bare word or a list without a keyword", item.line);
    if (key == "SDFVERSION") {
      version = true;
      unquote(only_argument(item, parser), parser);
    } else if (key == "DESIGN") {
      out.design = unquote(only_argument(item, parser), parser);
    } else if (key == "DATE" || key == "VENDOR" || key == "PROGRAM" || key == "VERSION") {
      unquote(only_argument(item, parser), parser);
    } else if (key == "DIVIDER") {
      if (only_argument(item, parser).word != "/") parser.fail("DIVIDER is not '/'", item.line);
    } else if (key == "TIMESCALE") {
      out.timescale_ps = timescale_ps(item, parser);
    } else if (key == "CELL") {
      if (cell_seen) parser.fail("a second CELL", item.line);
      if (out.timescale_ps <= 0) parser.fail("CELL before TIMESCALE (without one, SDF means 1ns)", item.line);
      cell_seen = true;
      bool celltype = false, instance = false;
      for (size_t j = 1; j < item.list.size(); ++j) {
        const Item& part = item.list[j];
        if (part.head().empty()) parser.fail("CELL holds a bare word or a list without a keyword", part.line);
        if (part.head() == "CELLTYPE") {
          celltype = true;
          out.celltype = unquote(only_argument(part, parser), parser);
        } else if (part.head() == "INSTANCE") {
          instance = true;
          if (part.list.size() > 2 || (part.list.size() == 2 && part.list[1].is_list())) parser.fail("INSTANCE takes one name", part.line);
          if (part.list.size() == 2) out.instance = part.list[1].word;
        } else if (part.head() == "DELAY") {
          // Read every INTERCONNECT
          if (part.list.size() < 2) parser.fail("an empty DELAY", part.line);
          for (size_t k = 1; k < part.list.size(); ++k) {
            const Item& absolute = part.list[k];
            if (absolute.head() != "ABSOLUTE") parser.fail("DELAY holds something other than ABSOLUTE", absolute.line);
            for (size_t n = 1; n < absolute.list.size(); ++n) {
              const Item& entry = absolute.list[n];
              if (entry.head() != "INTERCONNECT") parser.fail("ABSOLUTE holds something other than INTERCONNECT", entry.line);
              const auto& l = entry.list;
              if (l.size() != 4 && l.size() != 5) parser.fail("INTERCONNECT takes two pins and one or two delay values", entry.line);
              if (l[1].is_list() || l[2].is_list() || !l[3].is_list() || (l.size() == 5 && !l[4].is_list()))
                parser.fail("INTERCONNECT takes two pins and one or two delay values", entry.line);
              Interconnect ic;
              ic.from = l[1].word;
              ic.to = l[2].word;
              ic.line = entry.line;
              rvalue(l[3], out.timescale_ps, ic.rise_ps, parser);
              rvalue(l.size() == 5 ? l[4] : l[3], out.timescale_ps, ic.fall_ps, parser);
              out.interconnects.push_back(ic);
            }
          }
        } else {
          parser.fail("CELL holds '" + part.head() + "', which this reader does not take", part.line);
        }
      }
      if (!celltype || !instance) parser.fail("a CELL without CELLTYPE or INSTANCE", item.line);
    } else {
      parser.fail("DELAYFILE holds '" + key + "', which this reader does not take", item.line);
    }
  }

  // Refuse a missing part
  if (!version) parser.fail("no SDFVERSION", top.line);
  if (out.design.empty()) parser.fail("no DESIGN", top.line);
  if (!cell_seen) parser.fail("no CELL", top.line);
  if (out.interconnects.empty()) parser.fail("no INTERCONNECT", top.line);
  return out;
}

SdfFile read_sdf_file(const std::string& path) { return read_sdf(read_text_file(path), path); }

}  // namespace tla::sdf
