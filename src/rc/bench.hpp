// Reader benchmark of RC trees
#pragma once
#include <cstdint>
#include <string>
#include <vector>

#include "rc/tree.hpp"

namespace tla::rc {

// A net of N nodes and S sinks is S wires of about (N - 1) / S nodes, each from a random node of an earlier wire
// and ending in a sink.
std::vector<Tree> bench_trees(int nets, int nodes_per_net, int sinks_per_net, std::uint64_t seed);

std::string bench_verilog(const std::string& module, const std::vector<Tree>& trees);

// Time SPEF text to T_D
struct ReadTiming {
  double seconds = 0;
  long nets = 0, nodes = 0, sinks = 0;
  double td_sum_ps = 0;
};
ReadTiming time_read_and_elmore(const std::string& spef_path);

}  // namespace tla::rc
