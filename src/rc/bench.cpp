// Reader benchmark of RC trees
#include "rc/bench.hpp"

#include <algorithm>
#include <chrono>
#include <sstream>
#include <stdexcept>

#include "rc/cases.hpp"
#include "rc/elmore.hpp"
#include "rc/spef.hpp"
#include "rc/verilog.hpp"
#include "util/csv.hpp"

namespace tla::rc {

std::vector<Tree> bench_trees(int nets, int nodes_per_net, int sinks_per_net, std::uint64_t seed) {
  if (sinks_per_net < 1 || nodes_per_net - 1 < 2 * sinks_per_net)
    throw std::invalid_argument("a benchmark net needs at least two nodes a sink besides its driver");
  Rng rng(seed);
  std::vector<Tree> out(nets);
  const int wire_nodes = nodes_per_net - 1;
  for (int net = 0; net < nets; ++net) {
    Tree& t = out[net];
    const std::string name = "b" + std::to_string(net);
    t.name = name;
    t.nodes.resize(nodes_per_net);
    t.nodes[0].name = name + "_in";
    int sinks = 0;
    for (int wire = 0; wire < sinks_per_net; ++wire) {
      const int first = 1 + static_cast<int>(static_cast<long>(wire) * wire_nodes / sinks_per_net);
      const int last = static_cast<int>(static_cast<long>(wire + 1) * wire_nodes / sinks_per_net);
      for (int k = first; k <= last; ++k) {
        Node& node = t.nodes[k];
        node.parent = k - 1;
        // Start on an earlier node
        if (k == first) {
          node.parent = wire == 0 ? 0 : rng.integer(0, first - 1);
          if (node.parent > 0 && t.nodes[node.parent].is_sink) --node.parent;
        }
        // Keep 12 digits, so that the written SPEF is no longer than it was before values were written exactly.
        node.r_parent_ohm = rounded_number(rng.uniform(5, 900));
        node.c_wire_ff = rounded_number(rng.uniform(0.1, 4));
        if (k == last) {
          node.name = name + "_s" + std::to_string(++sinks);
          node.is_sink = true;
          node.c_pin_ff = rounded_number(rng.uniform(0.3, 2));
        } else {
          node.name = name + ":" + std::to_string(k);
        }
      }
    }
  }
  return out;
}

std::string bench_verilog(const std::string& module, const std::vector<Tree>& trees) {
  return write_verilog(module, trees, module + ": the ports of the benchmark's RC trees, written by tla bench beside " + module + ".spef");
}

ReadTiming time_read_and_elmore(const std::string& spef_path) {
  ReadTiming out;
  const auto start = std::chrono::steady_clock::now();
  const auto trees = read_spef_file(spef_path);

  // Sum T_D as a checksum
  ElmoreWorkspace work;
  std::vector<SinkDelay> delays;
  for (const auto& t : trees) {
    elmore_into(t, work, delays);
    out.nodes += static_cast<long>(t.nodes.size());
    out.sinks += static_cast<long>(delays.size());
    for (const auto& d : delays) out.td_sum_ps += d.td_ps;
  }
  out.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  out.nets = static_cast<long>(trees.size());
  return out;
}

}  // namespace tla::rc
