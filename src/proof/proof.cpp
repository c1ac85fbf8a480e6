// Checks of the Elmore proof
#include "proof/proof.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <limits>
#include <optional>
#include <sstream>

#include "util/csv.hpp"
#include "util/digest.hpp"
#include "util/error.hpp"

namespace tla::proof {

const std::vector<std::string> kElmoreColumns = {
    "net", "sink", "depth", "branch_nodes", "family", "nodes", "T_D_ps", "T_int_ps", "T_ext_ps",
    "t50_est_ps", "t1090_est_ps", "m2_ps2", "c_total_ff"};
const std::vector<std::string> kMeasuredColumns = {"net",    "sink",   "status", "points", "t_r_ps",
                                                   "stages", "m1_ps",  "m2_ps2", "t50_ps", "t10_ps", "t90_ps",
                                                   "deck",   "deck_sha256", "sp_sha256"};

std::vector<ElmoreRow> read_elmore_csv(const std::string& path) {
  const CsvTable t = read_result_csv(path);
  std::vector<ElmoreRow> out;
  for (size_t i = 0; i < t.rows.size(); ++i) {
    ElmoreRow r;
    r.net = t.cell(i, "net");
    r.sink = t.cell(i, "sink");
    r.family = t.cell(i, "family");
    r.depth = static_cast<int>(t.number(i, "depth"));
    r.branch_nodes = static_cast<int>(t.number(i, "branch_nodes"));
    r.nodes = static_cast<int>(t.number(i, "nodes"));
    r.td_ps = t.number(i, "T_D_ps");
    r.tint_ps = t.number(i, "T_int_ps");
    r.text_ps = t.number(i, "T_ext_ps");
    r.t50_est_ps = t.number(i, "t50_est_ps");
    r.t1090_est_ps = t.number(i, "t1090_est_ps");
    r.m2_ps2 = t.number(i, "m2_ps2");
    r.c_total_ff = t.number(i, "c_total_ff");
    if (r.net.empty() || r.sink.empty()) throw InputError(path, t.lines[i], "empty net or sink");
    out.push_back(r);
  }
  if (out.empty()) throw InputError(path, 0, "no sink rows");
  return out;
}

std::vector<MeasuredRow> read_measured_csv(const std::string& path) {
  const CsvTable t = read_result_csv(path);
  std::vector<MeasuredRow> out;
  for (size_t i = 0; i < t.rows.size(); ++i) {
    MeasuredRow r;
    r.net = t.cell(i, "net");
    r.sink = t.cell(i, "sink");
    r.status = t.cell(i, "status");
    if (r.net.empty() || r.sink.empty() || r.status.empty()) throw InputError(path, t.lines[i], "empty net, sink or status");
    r.points = static_cast<long>(t.number(i, "points"));
    r.t_r_ps = t.number(i, "t_r_ps");
    r.stages = static_cast<int>(t.number(i, "stages"));
    r.deck = t.cell(i, "deck");
    r.deck_sha256 = t.cell(i, "deck_sha256");
    r.sp_sha256 = t.cell(i, "sp_sha256");
    if (r.status == "ok") {
      r.m1_ps = t.number(i, "m1_ps");
      r.m2_ps2 = t.number(i, "m2_ps2");
      r.t50_ps = t.number(i, "t50_ps");
      r.t10_ps = t.number(i, "t10_ps");
      r.t90_ps = t.number(i, "t90_ps");
      if (!(r.m1_ps > 0) || !(r.m2_ps2 > 0) || !(r.t50_ps > 0) || !(r.t90_ps > r.t10_ps))
        throw InputError(path, t.lines[i], "an ok row whose m1, m2, t50 or t10-90 is not positive");
      if (!(r.t_r_ps > 0) || r.stages < 1) throw InputError(path, t.lines[i], "an ok row without its ramp or stages");
      if (r.deck.empty() || r.deck_sha256.size() != 64 || r.sp_sha256.size() != 64)
        throw InputError(path, t.lines[i], "an ok row that does not name its deck and the digests of its inputs");
    } else {
      for (const char* c : {"m1_ps", "m2_ps2", "t50_ps", "t10_ps", "t90_ps"})
        if (!t.cell(i, c).empty()) throw InputError(path, t.lines[i], std::string("an unmeasured row carries ") + c);
    }
    out.push_back(r);
  }
  return out;
}

void write_measured_csv(const std::string& path, const std::vector<MeasuredRow>& rows) {
  // Write commas in ngspice's messages as semicolons, because the file has no quoting.
  const auto plain = [](std::string s) {
    for (char& c : s)
      if (c == ',') c = ';';
      else if (c == '\n' || c == '\r') c = ' ';
    return s;
  };
  std::vector<std::vector<std::string>> text;
  for (const auto& r : rows) {
    const bool ok = r.status == "ok";
    const auto num = [&](double v) { return ok ? format_number(v) : std::string(); };
    text.push_back({r.net, r.sink, plain(r.status), std::to_string(r.points), format_number(r.t_r_ps),
                    std::to_string(r.stages), num(r.m1_ps), num(r.m2_ps2), num(r.t50_ps), num(r.t10_ps), num(r.t90_ps), plain(r.deck),
                    r.deck_sha256, r.sp_sha256});
  }
  write_result_csv(path, kMeasuredColumns, text);
}

void refuse_changed_inputs(std::vector<MeasuredRow>& rows, const std::string& cases_dir, const std::string& run_dir) {
  std::map<std::string, std::optional<std::string>> digests;
  const auto digest = [&](const std::string& path) -> const std::optional<std::string>& {
    const auto it = digests.find(path);
    if (it != digests.end()) return it->second;
    return digests[path] = file_sha256(path);
  };

  // Check each row's digests
  for (auto& r : rows) {
    if (r.status != "ok") continue;
    const std::string sp = cases_dir + "/" + r.net + ".sp", deck = run_dir + "/" + r.deck;
    std::string refused;
    if (!digest(sp)) refused = "its NAME.sp " + sp + " is absent";
    else if (*digest(sp) != r.sp_sha256) refused = "its NAME.sp " + sp + " changed since it was measured";
    else if (!digest(deck)) refused = "its deck " + deck + " is absent";
    else if (*digest(deck) != r.deck_sha256) refused = "its deck " + deck + " changed since it ran";
    if (refused.empty()) continue;
    r = MeasuredRow{r.net, r.sink, refused, r.points, r.t_r_ps, r.stages, 0, 0, 0, 0, 0, r.deck, r.deck_sha256, r.sp_sha256};
  }
}

std::vector<MeasuredRow> read_current_measurements(const std::string& path, const std::string& cases_dir) {
  auto rows = read_measured_csv(path);
  const std::string run_dir = std::filesystem::path(path).parent_path().string();
  refuse_changed_inputs(rows, cases_dir, run_dir.empty() ? "." : run_dir);
  return rows;
}

ProofCheck check_proof(const std::vector<ElmoreRow>& elmore, const std::vector<MeasuredRow>& measured,
                       const ProofLimits& limits) {
  ProofCheck out;
  std::map<std::pair<std::string, std::string>, const MeasuredRow*> by_sink;
  for (const auto& m : measured) by_sink[{m.net, m.sink}] = &m;

  double moment_max = -1, m2_max = -1, bound_min = std::numeric_limits<double>::infinity();
  std::string moment_at, m2_at, bound_at;
  double rc_t50 = -1, rc_t1090 = -1;
  std::map<std::string, std::pair<std::string, int>> trees;
  int sinks_unmeasured = 0, m2_unmeasured = 0;

  // Check each sink
  for (const auto& e : elmore) {
    trees[e.net] = {e.family, e.nodes};
    const std::string where = e.net + "/" + e.sink;
    const auto it = by_sink.find({e.net, e.sink});
    if (it == by_sink.end()) {
      out.unmeasured.push_back(where + ": no row in measured.csv");
      ++sinks_unmeasured;
      ++m2_unmeasured;
      continue;
    }
    const MeasuredRow& m = *it->second;
    if (m.status != "ok") {
      out.unmeasured.push_back(where + ": " + m.status);
      ++sinks_unmeasured;
      ++m2_unmeasured;
      continue;
    }

    // Hold the engine's m2 to ngspice's
    const double m2 = std::abs(e.m2_ps2 - m.m2_ps2) / m.m2_ps2 * 100;
    if (m2 > m2_max) {
      m2_max = m2;
      m2_at = where;
    }
    if (m2 > limits.m2_pct)
      out.misses.push_back("miss m2 " + where + ": m2 " + format_number(e.m2_ps2) + " ps^2, ngspice " + format_number(m.m2_ps2) +
                           " ps^2, error " + format_fixed(m2, 3) + "% > " + format_fixed(limits.m2_pct, 2) + "%");

    // Refuse too slow a ramp
    if (m.t_r_ps / m.t50_ps > limits.ramp_per_t50) {
      out.unmeasured.push_back(where + ": t50 " + format_fixed(m.t50_ps, 4) + " ps taken with a ramp of " + format_number(m.t_r_ps) +
                               " ps, longer than t50/" + format_number(1 / limits.ramp_per_t50));
      ++sinks_unmeasured;
      continue;
    }

    // Hold T_D to m1, t50
    const double moment = std::abs(e.td_ps - m.m1_ps) / m.m1_ps * 100;
    if (moment > moment_max) {
      moment_max = moment;
      moment_at = where;
    }
    if (moment > limits.moment_pct)
      out.misses.push_back("miss moment " + where + ": T_D " + format_fixed(e.td_ps, 4) + " ps, m1 " + format_fixed(m.m1_ps, 4) +
                           " ps, error " + format_fixed(moment, 3) + "% > " + format_fixed(limits.moment_pct, 2) + "%");
    const double bound = (e.td_ps - m.t50_ps) / m.t50_ps * 100;
    if (bound < bound_min) {
      bound_min = bound;
      bound_at = where;
    }
    if (bound < limits.bound_pct)
      out.misses.push_back("miss bound " + where + ": T_D " + format_fixed(e.td_ps, 4) + " ps below t50 " + format_fixed(m.t50_ps, 4) +
                           " ps (margin " + format_fixed(bound, 3) + "%)");

    // Check rc1's constants
    if (e.family == "single") {
      const double t1090 = m.t90_ps - m.t10_ps;
      rc_t50 = std::abs(e.t50_est_ps - m.t50_ps) / m.t50_ps * 100;
      rc_t1090 = std::abs(e.t1090_est_ps - t1090) / t1090 * 100;
      if (rc_t50 > limits.single_rc_pct)
        out.misses.push_back("miss single_rc_t50 " + where + ": t50_est " + format_fixed(e.t50_est_ps, 4) + " ps, t50 " +
                             format_fixed(m.t50_ps, 4) + " ps, error " + format_fixed(rc_t50, 3) + "%");
      if (rc_t1090 > limits.single_rc_pct)
        out.misses.push_back("miss single_rc_t1090 " + where + ": t1090_est " + format_fixed(e.t1090_est_ps, 4) + " ps, t10-90 " +
                             format_fixed(t1090, 4) + " ps, error " + format_fixed(rc_t1090, 3) + "%");
      // Report k50 and k1090, because T_D of a single RC is RC.
      out.notes.push_back("k50 = " + format_fixed(m.t50_ps / e.td_ps, 5) + " (ln 2 = 0.69315), k1090 = " +
                          format_fixed(t1090 / e.td_ps, 5) + " (ln 9 = 2.19722), measured on " + where);
      out.figures.push_back({"k50", m.t50_ps / e.td_ps});
      out.figures.push_back({"k1090", t1090 / e.td_ps});
    }
  }

  // Refuse strays, missing rc1
  for (const auto& m : measured)
    if (!std::any_of(elmore.begin(), elmore.end(), [&](const ElmoreRow& e) { return e.net == m.net && e.sink == m.sink; }))
      out.unmeasured.push_back(m.net + "/" + m.sink + ": measured, but not in elmore.csv");
  const bool has_single = std::any_of(elmore.begin(), elmore.end(), [](const ElmoreRow& e) { return e.family == "single"; });
  if (has_single && rc_t50 < 0) out.unmeasured.push_back("rc1: the single RC case has no measured sink, so the constants are unchecked");
  out.checks_run = {"moment", "second moment", "bound"};
  if (has_single)
    out.checks_run.push_back("single-RC constants");
  else
    out.checks_not_run.push_back("single-RC constants: the folder holds no single-RC tree (rc1), and the constants are a check of "
                                 "the committed case set");

  // Count the trees by family
  int chain = 0, balanced = 0, unbalanced = 0, count = 0;
  int nodes_min = std::numeric_limits<int>::max(), nodes_max = 0;
  for (const auto& [net, fn] : trees) {
    if (fn.first == "single") continue;
    ++count;
    chain += fn.first == "chain";
    balanced += fn.first == "balanced";
    unbalanced += fn.first == "unbalanced";
    nodes_min = std::min(nodes_min, fn.second);
    nodes_max = std::max(nodes_max, fn.second);
  }

  // Put the figures in order
  const double nan = std::numeric_limits<double>::quiet_NaN();
  std::vector<std::pair<std::string, double>> head = {{"moment_error_max_pct", moment_max < 0 ? nan : moment_max},
                                                      {"bound_margin_min_pct", std::isinf(bound_min) ? nan : bound_min}};
  if (has_single) {
    head.push_back({"single_rc_t50_error_pct", rc_t50 < 0 ? nan : rc_t50});
    head.push_back({"single_rc_t1090_error_pct", rc_t1090 < 0 ? nan : rc_t1090});
  }
  out.figures.insert(out.figures.begin(), head.begin(), head.end());
  out.figures.insert(out.figures.begin() + static_cast<long>(head.size()),
                     {{"sinks_unmeasured", static_cast<double>(sinks_unmeasured)},
                      {"trees", static_cast<double>(count)},
                      {"trees_chain", static_cast<double>(chain)},
                      {"trees_balanced", static_cast<double>(balanced)},
                      {"trees_unbalanced", static_cast<double>(unbalanced)},
                      {"tree_nodes_min", count ? static_cast<double>(nodes_min) : nan},
                      {"tree_nodes_max", count ? static_cast<double>(nodes_max) : nan},
                      {"m2_error_max_pct", m2_max < 0 ? nan : m2_max},
                      {"m2_sinks_unmeasured", static_cast<double>(m2_unmeasured)}});
  if (!moment_at.empty()) out.notes.push_back("worst moment error at " + moment_at + ", least bound margin at " + bound_at);
  if (!m2_at.empty()) out.notes.push_back("worst m2 error at " + m2_at);
  const int singles = static_cast<int>(trees.size()) - count;
  if (singles > 0)
    out.notes.push_back("trees = " + std::to_string(count) + " counts the case set without the single RC (" + std::to_string(singles) +
                        " tree of family single, rc1), which stands apart for the constants: " + std::to_string(count + singles) +
                        " trees were measured in all");
  return out;
}

}  // namespace tla::proof
