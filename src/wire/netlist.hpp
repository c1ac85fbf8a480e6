// Wire model subcircuits
#pragma once
#include <string>
#include <vector>

#include "rc/tree.hpp"
#include "wire/model.hpp"

namespace tla::wire {

// TREE_pi has the one port in, the driver pin. TREE_transfer has in and then one port a sink, in the tree's sink
// order and named as in NAME.sp. Every sink stage starts from an ideal voltage-controlled source on in, so the
// transfer part draws no current from the pin, and every sink port is driven by one, so a load on the port does
// not move the model. A tree with a refused sink gets no transfer part.
std::string pi_subcircuit(const std::string& tree, const PiModel& pi);
std::string transfer_subcircuit(const std::string& tree, const std::vector<SinkModel>& sinks);

// The file of one tree, build/wire/TREE.sp
std::string wire_file(const rc::Tree& tree, const PiModel& pi, const std::vector<SinkModel>& sinks, const std::string& origin);

}  // namespace tla::wire
