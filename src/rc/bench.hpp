#pragma once
// Reader benchmark of RC trees
#include <cstdint>
#include <string>
#include <vector>

#include "rc/tree.hpp"

namespace tla::rc {

// Random trees of a fixed size and fan-out, as wires: a net of N nodes and S sinks is S wires of about
// (N - 1) / S nodes, the first from the driver and each other one from a random node of an earlier wire
// (never its end), with a sink at its end. R is 5 to 900 ohm and wire C 0.1 to 4 fF a node, pin C 0.3 to
// 2 fF. Net k is named b<k> with driver port b<k>_in, sink ports b<k>_s<j> and internal nodes b<k>:<i>.
std::vector<Tree> bench_trees(int nets, int nodes_per_net, int sinks_per_net, std::uint64_t seed);

// A module whose ports are the trees' pins, each net a wire joined to its ports by assign statements, so
// that OpenSTA finds every *D_NET of the trees' SPEF.
std::string bench_verilog(const std::string& module, const std::vector<Tree>& trees);

// The whole path from SPEF text to T_D: read the file, build every tree, run the Elmore passes.
struct ReadTiming {
  double seconds = 0;
  long nets = 0, nodes = 0, sinks = 0;
  double td_sum_ps = 0;  // a checksum, so that no pass can be skipped
};
ReadTiming time_read_and_elmore(const std::string& spef_path);

}  // namespace tla::rc
