// Checks of the Elmore proof
#pragma once
#include <map>
#include <string>
#include <vector>

namespace tla::proof {

struct ElmoreRow {
  std::string net, sink, family;
  int depth = 0, branch_nodes = 0, nodes = 0;
  double td_ps = 0, tint_ps = 0, text_ps = 0, t50_est_ps = 0, t1090_est_ps = 0, m2_ps2 = 0, c_total_ff = 0;
};

// status is "ok" or says why the sink is unmeasured. The row names the deck that ran, under the run folder,
// and the SHA-256 of that deck and of the tree's NAME.sp.
struct MeasuredRow {
  std::string net, sink, status;
  long points = 0;
  double t_r_ps = 0;
  int stages = 0;
  double m1_ps = 0, m2_ps2 = 0, t50_ps = 0, t10_ps = 0, t90_ps = 0;
  std::string deck, deck_sha256, sp_sha256;
};

extern const std::vector<std::string> kElmoreColumns;
extern const std::vector<std::string> kMeasuredColumns;

// Read and write the tables
std::vector<ElmoreRow> read_elmore_csv(const std::string& path);
std::vector<MeasuredRow> read_measured_csv(const std::string& path);
void write_measured_csv(const std::string& path, const std::vector<MeasuredRow>& rows);

// Unmeasure rows whose inputs changed
void refuse_changed_inputs(std::vector<MeasuredRow>& rows, const std::string& cases_dir, const std::string& run_dir);

// Read measured.csv, dropping stale rows
std::vector<MeasuredRow> read_current_measurements(const std::string& path, const std::string& cases_dir);

// A t50 taken with a ramp longer than t50/100 is never reported. m2 is taken out of the ramp exactly, so that rule
// leaves it judged.
struct ProofLimits {
  double moment_pct = 1.0;
  double m2_pct = 1.0;
  double bound_pct = 0.0;
  double single_rc_pct = 1.0;
  double ramp_per_t50 = 0.01;
};

struct ProofCheck {
  std::vector<std::pair<std::string, double>> figures;
  std::vector<std::string> misses;
  std::vector<std::string> unmeasured;
  std::vector<std::string> notes;
  std::vector<std::string> checks_run, checks_not_run;
  bool failed_run() const { return !unmeasured.empty(); }
};

// The single-RC constants belong to the committed case set, so a user's folder without rc1 skips them and says
// so. An rc1 that is present but unmeasured is a failed run.
ProofCheck check_proof(const std::vector<ElmoreRow>& elmore, const std::vector<MeasuredRow>& measured,
                       const ProofLimits& limits = {});

}  // namespace tla::proof
