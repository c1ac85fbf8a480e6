// Yosys and OpenSTA for the timed-path gate
#pragma once
#include <cstdint>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "char/catalogue.hpp"
#include "paths/netlist.hpp"

namespace tla::paths {

// Read every library with tla's own reader before Yosys or OpenSTA takes it, because OpenSTA read a table holding
// nan with no warning.
void check_libraries(const std::vector<std::string>& libraries);

// List the libraries' cells
std::set<std::string> library_cells(const std::vector<std::string>& libraries);

// defines are read_slang's macros (NAME=VALUE), which name the set's cells in a design that instantiates them.
std::string yosys_script(const std::vector<std::string>& libraries, const std::string& design, const std::string& top,
                         const std::string& mapped, const std::vector<std::string>& defines = {});

// Refuse warned or short logs
void check_yosys_log(const std::string& path);

// Run map.ys in out and read the mapped netlist (out/mapped.v, yosys.log)
Netlist run_yosys(const std::vector<std::string>& libraries, const std::string& design, const std::string& top, const std::string& out,
                  const std::vector<std::string>& defines = {});

// The SPEF that tla paths wires writes for the netlist, its *PROGRAM line program (that command by default)
std::string wires_text(const Netlist& netlist, const chr::Catalogue& catalogue, std::uint64_t seed, const std::string& setrc,
                       bool unwired_inputs = false, const std::string& program = "");

// Run an OpenSTA script with TLA_* variables set, its log to log
void run_sta(const std::string& script, const std::map<std::string, std::string>& variables, const std::string& log);

}  // namespace tla::paths
