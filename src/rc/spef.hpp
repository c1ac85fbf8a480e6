#pragma once
// SPEF of RC trees
#include <string>
#include <vector>

#include "rc/tree.hpp"

namespace tla::rc {

// The driver pin of a written net: a port (*P NAME I) or an instance pin (*I INST:PIN O).
struct SpefDriver {
  std::string name = "in";
  bool instance = false;
};

// Writes one tree as a SPEF file (IEEE 1481) in 1 PS, 1 FF and 1 OHM. The driver is written as the driver
// argument says; sinks are ports (*P NAME O *L c_pin). Every *L, *CAP and *RES value reads back as the same
// double (format_exact), so a tree read, written and read again is bit-equal; a node's *CAP is one line.
std::string write_spef(const Tree& tree, const SpefDriver& driver = {}, const std::string& program = "tla");

// Writes several trees as the nets of one design. Each tree's node 0 is its driver. A driver or sink whose
// name holds the delimiter (INST:PIN) is an instance pin, any other a port of the design.
std::string write_spef(const std::vector<Tree>& trees, const std::string& design, const std::string& program = "tla");

// Reads every *D_NET of a SPEF text; file names the source in refusals. The header units, *NAME_MAP,
// *PORTS and, per net, *CONN (*P and *I with *L, *C, *S and *D), *CAP (ground only) and *RES are read.
// A garbled line, an unknown unit or keyword, a coupling capacitor, a loop, an island, a second driver,
// R <= 0, C < 0, a sink that is not in the net and a net named twice are refused with file and line.
std::vector<Tree> read_spef(const std::string& text, const std::string& file);
std::vector<Tree> read_spef_file(const std::string& path);

// The .spef files of a folder, sorted by name; a missing or empty folder is refused.
std::vector<std::string> spef_files(const std::string& folder);

// Reads every SPEF file of a folder, in name order. A net named in two files is refused, naming both.
std::vector<Tree> read_spef_folder(const std::string& folder);

}  // namespace tla::rc
