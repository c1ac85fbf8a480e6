// Yosys and OpenSTA for the timed-path gate
#include "paths/tools.hpp"

#include <filesystem>
#include <regex>
#include <sstream>

#include "liberty/reader.hpp"
#include "paths/path_deck.hpp"
#include "rc/cases.hpp"
#include "rc/spef.hpp"
#include "spice/run.hpp"
#include "util/cli.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

namespace fs = std::filesystem;

namespace tla::paths {

void check_libraries(const std::vector<std::string>& libraries) {
  for (const auto& path : libraries) {
    if (!fs::exists(path)) throw InputError(path, 0, "no written library");
    liberty::read_library_file(path);
  }
}

std::set<std::string> library_cells(const std::vector<std::string>& libraries) {
  static const std::regex cell(R"re(^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\))re");
  std::set<std::string> out;
  for (const auto& path : libraries) {
    std::istringstream in(read_text_file(path));
    std::smatch m;
    for (std::string line; std::getline(in, line);)
      if (std::regex_search(line, m, cell)) out.insert(m[1]);
  }
  return out;
}

std::string yosys_script(const std::vector<std::string>& libraries, const std::string& design, const std::string& top,
                         const std::string& mapped, const std::vector<std::string>& defines) {
  std::ostringstream o, each, macros;
  for (const auto& l : libraries) each << " -liberty " << absolute_path(l);
  for (const auto& d : defines) macros << " -D " << d;
  o << "# map.ys: written by tla paths map\n";
  for (const auto& l : libraries) o << "read_liberty -lib " << absolute_path(l) << "\n";
  o << "read_slang" << macros.str() << " " << absolute_path(design) << "\n"
    << "hierarchy -check -top " << top << "\n"
    << "proc\n"
    << "opt -mux_undef\n"
    << "clockgate" << each.str() << "\n"
    << "simplemap\n"
    << "dfflibmap" << each.str() << "\n"
    << "opt -mux_undef\n"
    << "opt_clean -purge\n"
    << "stat\n"
    << "write_verilog -noattr -noexpr " << absolute_path(mapped) << "\n";
  return o.str();
}

void check_yosys_log(const std::string& path) {
  std::istringstream in(read_text_file(path));
  long n = 0;
  bool ended = false;
  for (std::string line; std::getline(in, line);) {
    ++n;
    if (line.rfind("Warning", 0) == 0 || line.rfind("ERROR", 0) == 0) throw InputError(path, n, "Yosys: " + line);
    if (line.rfind("End of script.", 0) == 0) ended = true;
  }
  if (!ended) throw InputError(path, n, "Yosys's log ends before the end of the script");
}

Netlist run_yosys(const std::vector<std::string>& libraries, const std::string& design, const std::string& top, const std::string& out,
                  const std::vector<std::string>& defines) {
  fs::create_directories(out);
  const std::string mapped = out + "/mapped.v", log = out + "/yosys.log", script = out + "/map.ys";
  fs::remove(mapped);
  write_file_atomic(script, yosys_script(libraries, design, top, mapped, defines));
  const std::string command = "TMPDIR=/tmp " + shell_word(env_or("TLA_YOSYS", "yosys")) + " -q -l " + shell_word(absolute_path(log)) + " -s " +
                              shell_word(absolute_path(script)) + " > " + shell_word(absolute_path(out + "/yosys.console")) + " 2>&1";
  const int rc = spice::run_shell(command, ".", absolute_path(out + "/yosys.shell"));
  if (rc != 0) throw RunError("Yosys exited with " + std::to_string(rc) + " (see " + log + ")");
  check_yosys_log(log);
  return read_netlist(read_text_file(mapped), mapped);
}

std::string wires_text(const Netlist& netlist, const chr::Catalogue& catalogue, std::uint64_t seed, const std::string& setrc,
                       bool unwired_inputs, const std::string& program) {
  return rc::write_spef(design_wires(netlist, catalogue, seed, rc::read_layer_rc(setrc), unwired_inputs), netlist.module,
                        program.empty() ? "tla paths wires --seed " + std::to_string(seed) : program);
}

void run_sta(const std::string& script, const std::map<std::string, std::string>& variables, const std::string& log) {
  std::string command;
  for (const auto& [name, value] : variables) command += name + "=" + shell_word(value) + " ";
  command += shell_word(env_or("TLA_STA", "sta")) + " -no_init -exit " + shell_word(absolute_path(script));
  const int rc = spice::run_shell(command, ".", absolute_path(log));
  if (rc != 0) throw RunError("OpenSTA exited with " + std::to_string(rc) + " (see " + log + ")");
}

}  // namespace tla::paths
