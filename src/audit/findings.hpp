#pragma once
// Findings of the study: each predictor's arrival at a sink against ngspice's, and the report made of them
#include <string>
#include <vector>

namespace tla::audit {

// The predictors in the order the report lists them; P2 is OpenSTA's default calculator.
struct Predictor {
  std::string name, method;
};
extern const std::vector<Predictor> kPredictors;

// A predictor holds at a sink when its arrival is within this share of ngspice's.
constexpr double kHoldPct = 10;

struct Finding {
  std::string cell, arc, edge, tree, family, sink;
  double slew_ps = 0;
  std::string predictor;
  double arrival_ps = 0, driver_ps = 0;                // predicted, input 50% to sink 50% and to the driver pin
  double simulated_ps = 0, simulated_driver_ps = 0;    // ngspice (P3)
  std::string side_state;                              // the side state of the ngspice arrival (the slowest)
  double c_total_ff = 0, max_capacitance_ff = 0;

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
  bool over_max_cap() const { return c_total_ff > max_capacitance_ff; }
  bool holds() const;
};

void write_findings(const std::string& path, const std::vector<Finding>& findings);

// Reads findings.csv; a missing file, column or number, and a sign, part, error or over_max_cap that does not
// follow from the row's own arrivals, are InputErrors with file and line.
std::vector<Finding> read_findings(const std::string& path);

// Spearman's rank correlation, ties given the mean of their ranks; fewer than two pairs or a set with no
// spread is an InputError.
double spearman(const std::vector<double>& x, const std::vector<double>& y);

// The largest |error_pct| of a set; the first of equal ones. An empty set is an InputError.
const Finding& worst(const std::vector<const Finding*>& set);

// build/report/audit.md from the findings: per predictor and tree family the share within kHoldPct and the
// worst miss, the trees where Elmore breaks, the rank agreement of the wire delays.
std::string audit_report(const std::vector<Finding>& findings, const std::string& made_by);

}  // namespace tla::audit
