// SPEF of RC trees
#pragma once
#include <string>
#include <vector>

#include "rc/tree.hpp"

namespace tla::rc {

// A written net's driver is a port (*P NAME I) or an instance pin (*I INST:PIN O).
struct SpefDriver {
  std::string name = "in";
  bool instance = false;
};

// Every *L, *CAP and *RES value reads back as the same double, so a tree read, written and read again is
// bit-equal. In a design, a pin whose name holds the delimiter (INST:PIN) is an instance pin.
std::string write_spef(const Tree& tree, const SpefDriver& driver = {}, const std::string& program = "tla");
std::string write_spef(const std::vector<Tree>& trees, const std::string& design, const std::string& program = "tla");

// Only ground capacitance is read. A coupling capacitor, a loop, an island and a second driver are refused.
std::vector<Tree> read_spef(const std::string& text, const std::string& file);

// Read a file or folder
std::vector<Tree> read_spef_file(const std::string& path);
std::vector<std::string> spef_files(const std::string& folder);
std::vector<Tree> read_spef_folder(const std::string& folder);

}  // namespace tla::rc
