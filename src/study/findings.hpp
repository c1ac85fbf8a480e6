#pragma once
// Findings of the study: each predictor's arrival at a sink against ngspice's, and the report made of them
#include <map>
#include <string>
#include <vector>

namespace tla::study {

// The predictors in the order the report lists them; P2 is OpenSTA's default calculator.
struct Predictor {
  std::string name, method;
};
extern const std::vector<Predictor> kPredictors;

// A predictor holds at a sink when its arrival is within this share of ngspice's.
constexpr double kHoldPct = 10;

// The driver name of the rows where the tree's own input port is driven by an ideal ramp.
extern const std::string kPortCell;

struct Finding {
  std::string cell, arc, edge, tree, family, sink;
  double slew_ps = 0;
  std::string predictor;
  double arrival_ps = 0, driver_ps = 0;                // predicted, input 50% to sink 50% and to the driver pin
  double simulated_ps = 0, simulated_driver_ps = 0;    // ngspice (P3)
  std::string side_state;                              // the side state of the ngspice arrival (the slowest)
  double c_total_ff = 0, max_capacitance_ff = 0;       // max_capacitance 0: the driver has none (the port)

  double error_ps() const { return arrival_ps - simulated_ps; }
  double error_pct() const { return 100 * error_ps() / simulated_ps; }
  double driver_error_ps() const { return driver_ps - simulated_driver_ps; }
  double wire_error_ps() const { return error_ps() - driver_error_ps(); }
  double wire_ps() const { return arrival_ps - driver_ps; }
  double simulated_wire_ps() const { return simulated_ps - simulated_driver_ps; }
  // optimistic: predicted earlier than ngspice; pessimistic: later; exact: equal
  std::string sign() const;
  // the part of the error with the larger magnitude: driver or wire (even when equal)
  std::string part() const;
  // A prediction that no circuit can make: before_input when the sink's arrival is before the input's 50%
  // (arrival_ps < 0), before_driver when it is before the driver pin's own (a negative wire delay), else no.
  std::string acausal() const;
  bool is_acausal() const { return acausal() != "no"; }
  bool is_port() const { return cell == kPortCell; }
  bool over_max_cap() const { return max_capacitance_ff > 0 && c_total_ff > max_capacitance_ff; }
  bool holds() const;
};

void write_findings(const std::string& path, const std::vector<Finding>& findings);

// Reads findings.csv; a missing file, column or number, and a sign, part, acausal, error or over_max_cap that
// does not follow from the row's own arrivals, are InputErrors with file and line.
std::vector<Finding> read_findings(const std::string& path);

// Spearman's rank correlation, ties given the mean of their ranks; fewer than two pairs or a set with no
// spread is an InputError.
double spearman(const std::vector<double>& x, const std::vector<double>& y);

// The largest |error_pct| of a set; the first of equal ones. An empty set is an InputError.
const Finding& worst(const std::vector<const Finding*>& set);

// Counts of findings by predictor, apart from the ordinary misses: the acausal rows.
std::map<std::string, size_t> acausal_counts(const std::vector<Finding>& findings);

// Bins of the error plots: 2.5% wide from -25% to +25%, the end bins holding everything past them.
constexpr double kPlotLowPct = -25, kPlotHighPct = 25;
constexpr int kPlotBins = 20;

// The study's report and its figures: SVG text by file name, each named FIGURE_STEM_PREDICTOR.svg and shown in
// the Markdown by that name, so they go beside it.
struct AuditReport {
  std::string markdown;
  std::map<std::string, std::string> figures;
};

// From the findings: per predictor and tree family, and per cell and arc, the share within kHoldPct and the
// worst miss in % and ps; the trees where Elmore breaks and where it holds; the acausal rows apart; a plot of
// the error per predictor; the rank agreement of the wire delays; and the port's rows, how T_D and ln(2) * T_D
// stand against ngspice's t50 as the input ramp grows. Rows of the port stay out of the cells' tables.
AuditReport audit_report(const std::vector<Finding>& findings, const std::string& made_by, const std::string& figure_stem);

}  // namespace tla::study
