// Generated case set of RC trees
#pragma once
#include <cstdint>
#include <string>
#include <vector>

#include "rc/tree.hpp"

namespace tla::rc {

struct Layer {
  std::string name;
  double r_ohm_per_um = 0;
  double c_ff_per_um = 0;
};

// The OpenROAD flow's ASAP7 platform sets the per-micron R and C of M2 to M7 in its set_layer_rc table, in
// kilo-ohm and fF per micron.
std::vector<Layer> read_layer_rc(const std::string& path);

// Find the platform's RC script
std::string default_setrc();

// Draw the cases
std::vector<Tree> make_cases(std::uint64_t seed, const std::vector<Layer>& layers);

class Rng;

// One net of a small block's local routing, named as the design names it: 1 to 50 um of M2 to M4 in all, a
// trunk and one branch a load for two to four loads. Loads carry no pin capacitance, because their cells bring
// their own.
Tree make_local_net(const std::string& net, const std::string& driver, const std::vector<std::string>& loads, Rng& rng,
                    const std::vector<Layer>& layers);

// The generator is splitmix64 with its mapping to doubles written out here, so that its output is the same on
// every platform, which the library's distributions are not.
class Rng {
 public:
  explicit Rng(std::uint64_t seed) : state_(seed) {}
  std::uint64_t next();
  double uniform(double lo, double hi);
  double log_uniform(double lo, double hi);
  int integer(int lo, int hi);
 private:
  std::uint64_t state_;
};

}  // namespace tla::rc
