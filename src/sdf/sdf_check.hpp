#pragma once
// The own checks on the written SDF
#include <map>
#include <string>
#include <vector>

#include "sdf/sdf.hpp"
#include "proof/proof.hpp"

namespace tla::sdf {

// A tree as its SPEF names it: the SDF must carry one INTERCONNECT from driver to each sink.
struct SdfTreeExpect {
  std::string name, driver;
  std::vector<std::string> sinks;
};

struct SdfLimits {
  double m1_pct = 1.0;          // every value within 1% of the sink's m1
  double t50_margin_pct = 0.0;  // (value - t50) / t50 >= 0
  double ramp_per_t50 = proof::ProofLimits{}.ramp_per_t50;
  // OpenSTA holds a delay as a float, so its value equals the file's to about 6e-8 relative.
  double sta_relative = 1e-6;
};

struct SdfCheck {
  std::vector<std::pair<std::string, double>> figures;  // printed as "name = number", in this order
  std::vector<std::string> misses;                      // one line each, naming tree/sink
  std::vector<std::string> unchecked;                   // tree/sink and why no proof value judges it
  std::vector<std::string> notes;
  bool failed_run() const { return !unchecked.empty(); }
};

// Every value of every INTERCONNECT against the proof: >= t50 and within 1% of m1, rise and fall, min,
// typ and max. The files are keyed by tree name; a tree without a file, a missing, repeated or unknown
// INTERCONNECT and a wrong design or driver are misses. A sink that the proof left unmeasured is unchecked.
SdfCheck check_sdf_values(const std::vector<SdfTreeExpect>& trees, const std::map<std::string, SdfFile>& files,
                          const std::vector<proof::MeasuredRow>& measured, const SdfLimits& limits = {});

// OpenSTA's log of sta/read_sdf.tcl: no Warning or Error line, a whole report for every tree, every net
// arc annotated, and the delay OpenSTA holds on each driver-to-sink arc (rise and fall, min and max)
// equal to the file's. Adds its misses and figures to check.
void check_read_sdf_log(const std::string& text, const std::vector<SdfTreeExpect>& trees,
                        const std::map<std::string, SdfFile>& files, SdfCheck& check, const SdfLimits& limits = {});

}  // namespace tla::sdf
