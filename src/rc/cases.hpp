#pragma once
// The generated case set: RC trees built from per-micron R and C of ASAP7's routing layers M2 to M7, as the
// OpenROAD flow's ASAP7 platform sets them (its set_layer_rc table), with fixed seeds.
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

// Reads the set_layer_rc lines of M2..M7 from the platform's RC script. Its units are the platform
// Liberty's, kilo-ohm and fF per micron. A missing file or layer is an error, and so is a line of M2..M7 whose
// resistance or capacitance is missing or not over 0 (at its line).
std::vector<Layer> read_layer_rc(const std::string& path);

// The ASAP7 platform's RC script under $FLOW_HOME, /opt/orfs/flow when unset.
std::string default_setrc();

// The whole set, in a fixed order, from one seed; rc1, the single RC, comes last.
std::vector<Tree> make_cases(std::uint64_t seed, const std::vector<Layer>& layers);

class Rng;

// One net of a small block's local routing, from its driver pin to each load pin, named as the design names
// them: 1 to 50 um of wire in all, each segment on M2, M3 or M4. One load makes a point-to-point net of one
// to three segments; two to four loads each hang on a branch of one or two segments from a trunk of one or
// two. Loads carry no pin capacitance: their cells bring their own. A net with no load or more than four is
// refused.
Tree make_local_net(const std::string& net, const std::string& driver, const std::vector<std::string>& loads, Rng& rng,
                    const std::vector<Layer>& layers);

// A counter-based generator whose output is fixed by its seed on every platform (splitmix64), with the
// mapping to doubles written out here rather than left to the library's distributions.
class Rng {
 public:
  explicit Rng(std::uint64_t seed) : state_(seed) {}
  std::uint64_t next();
  double uniform(double lo, double hi);      // [lo, hi)
  double log_uniform(double lo, double hi);  // [lo, hi), uniform in log
  int integer(int lo, int hi);               // [lo, hi]
 private:
  std::uint64_t state_;
};

}  // namespace tla::rc
