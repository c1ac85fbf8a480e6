// Verilog of RC trees
#pragma once
#include <string>
#include <vector>

#include "rc/tree.hpp"

namespace tla::rc {

// Each net is a wire named as its *D_NET and joined to its ports by assign statements, so that OpenSTA finds
// every net of the trees' SPEF.
std::string write_verilog(const std::string& module, const std::vector<Tree>& trees, const std::string& comment);

}  // namespace tla::rc
