#pragma once
// SPEF (IEEE 1481) for RC trees: the header units *T_UNIT, *C_UNIT, *R_UNIT; *NAME_MAP; *PORTS; one or
// more *D_NET with *CONN (*P and *I, *L), *CAP (ground only) and *RES; *END.
#include <string>
#include <vector>

#include "rc/tree.hpp"

namespace tla::rc {

// The driver pin of a written net: a port (*P NAME I) or an instance pin (*I INST:PIN O).
struct SpefDriver {
  std::string name = "in";
  bool instance = false;
};

// Writes one tree as a SPEF file. Units: 1 PS, 1 FF, 1 OHM. The driver is written as the driver argument
// says; sinks are ports (*P NAME O *L c_pin).
std::string write_spef(const Tree& tree, const SpefDriver& driver = {}, const std::string& program = "tla");

// Reads every *D_NET of a SPEF text; file names the source in refusals. A garbled line, an unknown
// unit or keyword, a coupling capacitor, a loop, an island, a second driver, R <= 0, C < 0 and a sink
// that is not in the net are refused with file and line.
std::vector<Tree> read_spef(const std::string& text, const std::string& file);
std::vector<Tree> read_spef_file(const std::string& path);

}  // namespace tla::rc
