#pragma once
// The step-drive proof of the Elmore engine: its inputs (elmore.csv), its measurements (measured.csv)
// and the own checks on them: the moment check, the bound check and the single-RC constants.
#include <map>
#include <string>
#include <vector>

namespace tla::proof {

struct ElmoreRow {
  std::string net, sink, family;
  int depth = 0, branch_nodes = 0, nodes = 0;
  double td_ps = 0, tint_ps = 0, text_ps = 0, t50_est_ps = 0, t1090_est_ps = 0, m2_ps2 = 0, c_total_ff = 0;
};

// A sink as ngspice measured it. status is "ok" or says why it is unmeasured; numbers only with "ok".
// The row names what it measured: the ramp and stages of its run, the deck that ran (a path under the run
// folder) and the SHA-256 of that deck and of the tree's NAME.sp.
struct MeasuredRow {
  std::string net, sink, status;
  long points = 0;
  double t_r_ps = 0;
  int stages = 0;
  double m1_ps = 0, t50_ps = 0, t10_ps = 0, t90_ps = 0;
  std::string deck, deck_sha256, sp_sha256;
};

extern const std::vector<std::string> kElmoreColumns;
extern const std::vector<std::string> kMeasuredColumns;

// Each reader refuses a missing file, a missing column and a garbled number with file and line.
std::vector<ElmoreRow> read_elmore_csv(const std::string& path);
std::vector<MeasuredRow> read_measured_csv(const std::string& path);
void write_measured_csv(const std::string& path, const std::vector<MeasuredRow>& rows);

// Turns every measured row whose inputs changed or are absent into an unmeasured one that says so: the
// tree's NAME.sp in cases_dir and the deck under run_dir must be there with the digests the row names.
void refuse_changed_inputs(std::vector<MeasuredRow>& rows, const std::string& cases_dir, const std::string& run_dir);

struct ProofLimits {
  double moment_pct = 1.0;     // |T_D - m1| <= 1% of m1
  double bound_pct = 0.0;      // (T_D - t50) / t50 >= 0
  double single_rc_pct = 1.0;  // rc1's t50_est and t1090_est against ngspice
  double ramp_per_t50 = 0.01;  // a t50 taken with a ramp longer than t50/100 is never reported
};

struct ProofCheck {
  std::vector<std::pair<std::string, double>> figures;  // printed as "name = number", in this order
  std::vector<std::string> misses;                      // one line each, naming net/sink
  std::vector<std::string> unmeasured;                  // net/sink and why
  std::vector<std::string> notes;                       // k50, k1090 and what was left out
  std::vector<std::string> checks_run, checks_not_run;  // by name; a check not run says why
  bool failed_run() const { return !unmeasured.empty(); }
};

// The single-RC constants belong to the committed case set: where elmore.csv holds no tree of family single (a
// user's own SPEF folder), they are not run, their figures are not printed and checks_not_run says so. A single
// tree that is present but unmeasured is a failed run.
ProofCheck check_proof(const std::vector<ElmoreRow>& elmore, const std::vector<MeasuredRow>& measured,
                       const ProofLimits& limits = {});

}  // namespace tla::proof
