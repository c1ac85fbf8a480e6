// Measurements of the proof session
#include "proof/measure.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <optional>
#include <sstream>

#include "rc/spice_rc.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

namespace tla::proof {

namespace {

struct Part {
  std::vector<std::string> values;
};

struct StageOut {
  std::string points, t_first, t_last;
  std::map<std::string, Part> parts;
};

struct TreeOut {
  bool begun = false, ended = false;
  std::map<int, StageOut> stages;
  std::vector<std::string> messages;
};

bool is_ours(const std::vector<std::string>& w) {
  return !w.empty() && (w[0] == "BEGIN" || w[0] == "STAGE" || w[0] == "PART" || w[0] == "END" || w[0] == "DONE");
}

std::string trim(const std::string& s) {
  const auto a = s.find_first_not_of(" \t\r");
  if (a == std::string::npos) return "";
  return s.substr(a, s.find_last_not_of(" \t\r") - a + 1);
}

// A measure that found no crossing in one stage is expected, because the crossing lies in another stage. The node
// listing and measure results are no messages either, whatever words their names hold.
bool is_message(const std::string& line) {
  const auto w = words_of(line);
  double value = 0;
  if (w.size() == 2 && parse_number(w[1], value)) return false;
  if (w.size() >= 2 && w[1] == "=") return false;
  const std::string l = lower_case(trim(line));
  if (l.rfind("error: measure", 0) == 0 || l.rfind("warning from checkvalid", 0) == 0) return false;
  if (l.rfind("meas tran ", 0) == 0 && l.find("failed!") != std::string::npos) return false;
  for (const char* start : {"error", "warning", "fatal"})
    if (l.rfind(start, 0) == 0) return true;
  for (const char* key : {"too small", "aborted", "ignored", "singular matrix"})
    if (l.find(key) != std::string::npos) return true;
  return false;
}

std::map<std::string, TreeOut> read_trees(const std::string& text, const std::string& file) {
  std::map<std::string, TreeOut> trees;
  std::istringstream in(text);
  std::string line, current;
  long n = 0;
  while (std::getline(in, line)) {
    ++n;
    const auto w = words_of(line);
    if (w.empty()) continue;
    // Keep ngspice's messages
    if (!is_ours(w)) {
      if (!current.empty() && is_message(line)) trees[current].messages.push_back(trim(line));
      continue;
    }
    const auto numbers = [&](size_t from) {
      for (size_t i = from; i < w.size(); ++i) {
        double v = 0;
        if (w[i] != "failed" && !parse_number(w[i], v)) throw InputError(file, n, "garbled value '" + w[i] + "'");
      }
    };
    const auto stage_of = [&](const std::string& word) {
      double k = 0;
      if (!parse_number(word, k) || k < 1 || k != std::floor(k)) throw InputError(file, n, "garbled stage '" + word + "'");
      return static_cast<int>(k);
    };

    // Read our lines
    if (w[0] == "BEGIN") {
      if (w.size() != 2) throw InputError(file, n, "garbled BEGIN line");
      current = w[1];
      trees[current].begun = true;
    } else if (w[0] == "STAGE") {
      if (w.size() != 6) throw InputError(file, n, "garbled STAGE line");
      numbers(3);
      StageOut& s = trees[w[1]].stages[stage_of(w[2])];
      s.points = w[3];
      s.t_first = w[4];
      s.t_last = w[5];
    } else if (w[0] == "PART") {
      if (w.size() != 11) throw InputError(file, n, "garbled PART line");
      numbers(4);
      trees[w[1]].stages[stage_of(w[2])].parts[w[3]].values.assign(w.begin() + 4, w.end());
    } else if (w[0] == "END") {
      if (w.size() != 2) throw InputError(file, n, "garbled END line");
      trees[w[1]].ended = true;
      current.clear();
    } else {
      current.clear();
    }
  }
  return trees;
}

double number(const std::string& s) {
  double v = 0;
  parse_number(s, v);
  return v;
}

// Find the tree's own failure
std::string tree_status(const TreeOut* t, const TreeRequest& req, const std::string& file, long cap_points, long& points) {
  points = 0;
  if (!t || !t->begun) return "no run (the session ended before this tree)";
  if (!t->messages.empty()) {
    std::string s = "ngspice: " + t->messages.front();
    if (t->messages.size() > 1) s += " (and " + std::to_string(t->messages.size() - 1) + " more lines in " + file + ")";
    return s;
  }
  if (!t->ended) return "cut off (no END line)";

  // Check each stage's end
  const int count = static_cast<int>(req.stages.size());
  for (int k = 1; k <= count; ++k) {
    const std::string which = "stage " + std::to_string(k) + " of " + std::to_string(count);
    const auto it = t->stages.find(k);
    if (it == t->stages.end()) return "no STAGE line for " + which;
    const StageOut& s = it->second;
    if (s.points == "failed" || s.t_first == "failed" || s.t_last == "failed") return "tran failed in " + which;
    const double span = req.stages[k - 1].to_ps - req.stages[k - 1].from_ps;
    if (number(s.t_last) < span * (1 - 1e-5))
      return which + " ended at " + s.t_last + " ps of its " + format_number(span) + " ps";
    points += static_cast<long>(number(s.points));
  }
  if (points > cap_points) return "over_cap " + std::to_string(points) + " points";
  return "";
}

void measure_sink(const TreeOut& t, const TreeRequest& req, const std::string& sink, MeasuredRow& r) {
  const char* names[3] = {"t10", "t50", "t90"};
  const double levels[3] = {0.9, 0.5, 0.1};
  std::optional<double> crossing[3];
  double e_before = 1, integral = 0, t_integral = 0;

  // Sum integrals, take crossings
  const int count = static_cast<int>(req.stages.size());
  for (int k = 1; k <= count; ++k) {
    const StageOut& s = t.stages.at(k);
    const auto it = s.parts.find(rc::spice_pin_node(sink));
    const std::string which = " in stage " + std::to_string(k) + " of " + std::to_string(count);
    if (it == s.parts.end()) {
      r.status = "no PART line" + which;
      return;
    }
    const auto& v = it->second.values;
    for (int q : {0, 1, 5, 6})
      if (v[q] == "failed") {
        r.status = std::string("failed ") +
                   (q == 0 ? "integral" : q == 1 ? "integral of t(1 - v/V)" : q == 5 ? "first value" : "last value") + which;
        return;
      }
    const double from = req.stages[k - 1].from_ps, t_first = number(s.t_first);
    const double e_first = number(v[5]), e_last = number(v[6]);

    // Each stage runs on its own clock from 0, so its integral of t(1 - v/V) is shifted by its start time.
    const double own = (e_before + e_first) / 2 * t_first + number(v[0]);
    const double own_t = e_first * t_first * t_first / 2 + number(v[1]);
    integral += own;
    t_integral += own_t + from * own;
    for (int q = 0; q < 3; ++q) {
      if (crossing[q]) continue;
      if (v[2 + q] != "failed") crossing[q] = from + number(v[2 + q]);
      else if (e_before > levels[q] && e_first <= levels[q])
        crossing[q] = from + t_first * (e_before - levels[q]) / (e_before - e_first);
    }
    e_before = e_last;
  }

  // Refuse missing or unsettled measures
  for (int q = 0; q < 3; ++q)
    if (!crossing[q]) {
      r.status = std::string("failed ") + names[q];
      return;
    }
  if (std::abs(e_before) > 1e-6) {
    r.status = "not settled at tstop (1 - v/V = " + format_number(e_before) + ")";
    return;
  }

  // Take the ramp out of both moments
  const double t_r = req.t_r_ps;
  const double m1 = integral - t_r / 2, t50 = *crossing[1] - t_r / 2;
  const double m2 = t_integral - m1 * t_r / 2 - t_r * t_r / 6;
  if (!(m1 > 0) || !(m2 > 0) || !(t50 > 0) || !(*crossing[2] > *crossing[0])) {
    r.status = "implausible measure";
    return;
  }
  r.status = "ok";
  r.m1_ps = m1;
  r.m2_ps2 = m2;
  r.t50_ps = t50;
  r.t10_ps = *crossing[0];
  r.t90_ps = *crossing[2];
}

}  // namespace

std::vector<std::string> ngspice_messages(const std::string& text, const std::string& tree) {
  const auto trees = read_trees(text, "ngspice output");
  const auto it = trees.find(tree);
  return it == trees.end() ? std::vector<std::string>{} : it->second.messages;
}

std::vector<MeasuredRow> parse_proof_output(const std::string& text, const std::string& file,
                                            const std::vector<TreeRequest>& requested, long cap_points) {
  const auto trees = read_trees(text, file);
  std::vector<MeasuredRow> out;
  for (const auto& req : requested) {
    const auto it = trees.find(req.tree);
    const TreeOut* t = it == trees.end() ? nullptr : &it->second;
    long points = 0;
    const std::string failed = tree_status(t, req, file, cap_points, points);
    for (const auto& sink : req.sinks) {
      MeasuredRow r;
      r.net = req.tree;
      r.sink = sink;
      r.points = points;
      r.t_r_ps = req.t_r_ps;
      r.stages = static_cast<int>(req.stages.size());
      if (!failed.empty()) r.status = failed;
      else measure_sink(*t, req, sink, r);
      out.push_back(r);
    }
  }
  return out;
}

}  // namespace tla::proof
