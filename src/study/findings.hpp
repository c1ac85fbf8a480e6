// Findings of the study
#pragma once
#include <map>
#include <string>
#include <vector>

namespace tla::study {

// List predictors in report order
// A cells_only predictor has no rows of the port.
struct Predictor {
  std::string name, method;
  bool cells_only = false;
};
extern const std::vector<Predictor> kPredictors;

constexpr double kHoldPct = 10;

// Name the ideal ramp's rows
extern const std::string kPortCell;

// Arrivals run from the input's 50% to the sink's and the driver pin's 50%. A max_capacitance of 0 means the
// driver has none, as for the port.
struct Finding {
  std::string cell, arc, edge, tree, family, sink;
  double slew_ps = 0;
  std::string predictor;
  double arrival_ps = 0, driver_ps = 0;
  double simulated_ps = 0, simulated_driver_ps = 0;
  std::string side_state;
  double c_total_ff = 0, max_capacitance_ff = 0;

  double error_ps() const { return arrival_ps - simulated_ps; }
  double error_pct() const { return 100 * error_ps() / simulated_ps; }
  double driver_error_ps() const { return driver_ps - simulated_driver_ps; }
  double wire_error_ps() const { return error_ps() - driver_error_ps(); }
  double wire_ps() const { return arrival_ps - driver_ps; }
  double simulated_wire_ps() const { return simulated_ps - simulated_driver_ps; }
  std::string sign() const;
  std::string part() const;
  // An arrival before the input's 50% is before_input, and one before the driver pin's own, a negative wire delay,
  // is before_driver: no circuit can make either.
  std::string acausal() const;
  bool is_acausal() const { return acausal() != "no"; }
  bool is_port() const { return cell == kPortCell; }
  bool over_max_cap() const { return max_capacitance_ff > 0 && c_total_ff > max_capacitance_ff; }
  bool holds() const;
};

// Write and read findings.csv
void write_findings(const std::string& path, const std::vector<Finding>& findings);
std::vector<Finding> read_findings(const std::string& path);

// Rank ties by their mean
double spearman(const std::vector<double>& x, const std::vector<double>& y);

// Pick the first worst miss
const Finding& worst(const std::vector<const Finding*>& set);

// Count acausal rows apart
std::map<std::string, size_t> acausal_counts(const std::vector<Finding>& findings);

// The report's own figures, which the summary over the sets takes too, so that both say the same. Acausal rows count
// as misses in a share and stay out of a worst miss.
std::string share_text(size_t held, size_t count);
std::string share_within(const std::vector<const Finding*>& set, bool in_range_only, size_t& count);
std::vector<const Finding*> causal(const std::vector<const Finding*>& set);
std::string miss_text(const Finding& f);
// Write the worst miss as columns (miss | sign | part | where) or in brief
std::string worst_columns(const std::vector<const Finding*>& set);
std::string worst_brief(const std::vector<const Finding*>& set);
// Correlate the wire delays' ranks
double wire_rank_rho(const std::vector<const Finding*>& set);
// Find a miss past the bound
bool any_miss(const std::vector<const Finding*>& set);

// Bin errors within 25%
constexpr double kPlotLowPct = -25, kPlotHighPct = 25;
constexpr int kPlotBins = 20;

// Each figure is named FIGURE_STEM_PREDICTOR.svg and shown in the Markdown by that name, so it goes beside it.
struct AuditReport {
  std::string markdown;
  std::map<std::string, std::string> figures;
};

// Write the report and plots of one set's findings, titled with the set (flavour R, corner tt)
AuditReport audit_report(const std::vector<Finding>& findings, const std::string& set, const std::string& made_by,
                         const std::string& figure_stem);

}  // namespace tla::study
