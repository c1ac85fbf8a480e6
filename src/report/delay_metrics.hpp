// D2M beside ln(2) T_D
#pragma once
#include <string>
#include <vector>

#include "proof/proof.hpp"

namespace tla::report {

// D2M = ln(2) m1^2 / sqrt(m2) from the engine's m1 = T_D and m2 ("RC delay metrics for performance
// optimization", section on D2M), beside ln(2) T_D, each against ngspice's t50.
struct SinkD2m {
  std::string net, sink, family;
  int depth = 0;
  double td_ps = 0, m2_ps2 = 0, m2_spice_ps2 = 0, t50_ps = 0, ln2_td_ps = 0, d2m_ps = 0;
  double r() const { return m2_ps2 / (td_ps * td_ps); }
  double ln2_error_pct() const { return (ln2_td_ps - t50_ps) / t50_ps * 100; }
  double d2m_error_pct() const { return (d2m_ps - t50_ps) / t50_ps * 100; }
};

SinkD2m sink_d2m(const proof::ElmoreRow& engine, const proof::MeasuredRow& spice);

// The two estimates are equal where they differ by less than 1e-9 of t50, as they do at r = 1.
enum class Closer { d2m, ln2_td, equal };
Closer closer(const SinkD2m& sink);

// The report's section: m2 and r by family with the count of sinks where each estimate is closer, the sinks
// where ln(2) T_D is closer, and the ten where D2M gains the most.
std::string d2m_section(const std::vector<SinkD2m>& sinks);

}  // namespace tla::report
