// SPICE deck templates
#include "spice/deck.hpp"

#include <cctype>
#include <fstream>
#include <set>
#include <sstream>

#include "util/csv.hpp"
#include "util/error.hpp"

namespace tla::spice {

std::string read_template(const std::string& path) { return read_text_file(path); }

std::string fill(const std::string& text, const Values& values, const std::string& name) {
  std::string out;
  std::set<std::string> used;
  long line = 1;
  for (size_t i = 0; i < text.size(); ++i) {
    const char c = text[i];
    if (c == '\n') ++line;
    if (c != '{') {
      out += c;
      continue;
    }

    // Fill a placeholder
    const size_t close = text.find('}', i);
    const std::string key = close == std::string::npos ? "" : text.substr(i + 1, close - i - 1);
    bool plain = !key.empty();
    for (char k : key) plain = plain && (std::isalnum(static_cast<unsigned char>(k)) || k == '_');
    // Leave ngspice's own braces
    if (!plain) {
      out += c;
      continue;
    }
    const auto it = values.find(key);
    if (it == values.end()) throw InputError(name, line, "placeholder {" + key + "} has no value");
    out += it->second;
    used.insert(key);
    i = close;
  }

  // Refuse unused values
  for (const auto& [key, value] : values)
    if (!used.count(key)) throw InputError(name, 0, "value for {" + key + "} that the template never uses");
  return out;
}

}  // namespace tla::spice
