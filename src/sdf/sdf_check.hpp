// Checks of the written SDF
#pragma once
#include <map>
#include <string>
#include <vector>

#include "proof/proof.hpp"
#include "sdf/sdf.hpp"

namespace tla::sdf {

struct SdfTreeExpect {
  std::string name, driver;
  std::vector<std::string> sinks;
};

// OpenSTA holds a delay as a float, so its value equals the file's to about 6e-8 relative.
struct SdfLimits {
  double m1_pct = 1.0;
  double t50_margin_pct = 0.0;
  double ramp_per_t50 = proof::ProofLimits{}.ramp_per_t50;
  double sta_relative = 1e-6;
};

struct SdfCheck {
  std::vector<std::pair<std::string, double>> figures;
  std::vector<std::string> misses;
  std::vector<std::string> unchecked;
  std::vector<std::string> notes;
  bool failed_run() const { return !unchecked.empty(); }
};

// Every value must lie at or above t50 and within 1% of m1, rise and fall, min, typ and max. A sink that the
// proof left unmeasured is unchecked, which fails the run.
SdfCheck check_sdf_values(const std::vector<SdfTreeExpect>& trees, const std::map<std::string, SdfFile>& files,
                          const std::vector<proof::MeasuredRow>& measured, const SdfLimits& limits = {});

// The delay that OpenSTA holds on each driver-to-sink arc must equal the file's.
void check_read_sdf_log(const std::string& text, const std::vector<SdfTreeExpect>& trees,
                        const std::map<std::string, SdfFile>& files, SdfCheck& check, const SdfLimits& limits = {});

}  // namespace tla::sdf
