// Yosys logs
#include "logs/yosys_log.hpp"

#include <map>
#include <regex>
#include <sstream>

namespace tla::logs {

YosysLogCheck check_yosys_read_log(const std::string& text, const std::vector<std::string>& libraries) {
  YosysLogCheck out;
  std::map<std::string, long> imported;
  std::string current;
  bool ended = false;
  const std::regex frontend(R"(^\d+\. Executing Liberty frontend: (.+?)\s*$)"), cells(R"(^Imported (\d+) cell types from liberty file\.)");
  std::istringstream in(text);
  std::smatch m;

  // Note each library's cells
  for (std::string line; std::getline(in, line);) {
    if (line.rfind("Warning", 0) == 0 || line.rfind("ERROR", 0) == 0) {
      ++out.warnings;
      out.misses.push_back("Yosys: " + line);
    } else if (std::regex_search(line, m, frontend)) {
      current = m[1];
      imported[current] = 0;
    } else if (std::regex_search(line, m, cells) && !current.empty()) {
      imported[current] = std::stol(m[1]);
      current.clear();
    } else if (line.rfind("End of script.", 0) == 0) {
      ended = true;
    }
  }

  // Check each library's import
  if (!ended) out.misses.push_back("miss yosys: the script did not run to its end");
  for (const auto& path : libraries) {
    const auto it = imported.find(path);
    if (it == imported.end()) out.misses.push_back("miss yosys " + path + ": not read");
    else if (it->second < 1) out.misses.push_back("miss yosys " + path + ": no cell imported");
    else ++out.libraries_read;
  }
  if (libraries.empty()) out.misses.push_back("miss yosys: no library to read");
  return out;
}

}  // namespace tla::logs
