#include "spice/measure.hpp"

#include <cmath>
#include <set>
#include <sstream>

#include "rc/spice_rc.hpp"
#include "util/error.hpp"

namespace tla::spice {

namespace {

struct TreeOut {
  std::string points, t_last;
  bool ended = false;
  std::map<std::string, std::vector<std::string>> results;  // sink -> m1 t50 t10 t90 e_end
};

}  // namespace

std::vector<MeasuredRow> parse_proof_output(const std::string& text, const std::string& file,
                                            const std::vector<TreeRequest>& requested, long cap_points) {
  std::map<std::string, TreeOut> trees;
  std::istringstream in(text);
  std::string line;
  long n = 0;
  while (std::getline(in, line)) {
    ++n;
    std::istringstream ws(line);
    std::vector<std::string> w;
    for (std::string t; ws >> t;) w.push_back(t);
    if (w.empty()) continue;
    const auto word_ok = [&](const std::string& s) {
      double v = 0;
      if (s != "failed" && !parse_number(s, v)) throw InputError(file, n, "garbled value '" + s + "'");
    };
    if (w[0] == "POINTS") {
      if (w.size() != 4) throw InputError(file, n, "garbled POINTS line");
      word_ok(w[2]);
      word_ok(w[3]);
      trees[w[1]].points = w[2];
      trees[w[1]].t_last = w[3];
    } else if (w[0] == "RESULT") {
      if (w.size() != 8) throw InputError(file, n, "garbled RESULT line");
      for (size_t i = 3; i < 8; ++i) word_ok(w[i]);
      trees[w[1]].results[w[2]] = std::vector<std::string>(w.begin() + 3, w.end());
    } else if (w[0] == "END") {
      if (w.size() != 2) throw InputError(file, n, "garbled END line");
      trees[w[1]].ended = true;
    }
  }
  std::vector<MeasuredRow> out;
  for (const auto& req : requested) {
    const auto it = trees.find(req.tree);
    for (const auto& sink : req.sinks) {
      MeasuredRow r;
      r.net = req.tree;
      r.sink = sink;
      double points = 0, t_last = 0;
      if (it == trees.end() || it->second.points.empty()) {
        r.status = "no run";
      } else if (!it->second.ended) {
        r.status = "cut off (no END line)";
      } else if (it->second.points == "failed" || it->second.t_last == "failed") {
        r.status = "tran failed";
      } else if (parse_number(it->second.points, points), parse_number(it->second.t_last, t_last),
                 t_last < req.tstop_ps * (1 - 1e-5)) {
        r.status = "tran ended at " + it->second.t_last + " ps before tstop";
      } else if (points > cap_points) {
        r.status = "over_cap " + it->second.points + " points";
      } else if (!it->second.results.count(rc::spice_pin_node(sink))) {
        r.status = "no RESULT line";
      } else {
        const auto& v = it->second.results.at(rc::spice_pin_node(sink));
        const char* names[5] = {"m1", "t50", "t10", "t90", "e_end"};
        double x[5] = {0, 0, 0, 0, 0};
        r.status = "ok";
        for (int q = 0; q < 5 && r.status == "ok"; ++q) {
          if (v[q] == "failed") r.status = std::string("failed ") + names[q];
          else parse_number(v[q], x[q]);
        }
        if (r.status == "ok" && std::abs(x[4]) > 1e-6) r.status = "not settled at tstop (1 - v/V = " + v[4] + ")";
        if (r.status == "ok" && (!(x[0] > 0) || !(x[1] > 0) || !(x[3] > x[2]))) r.status = "implausible measure";
        if (r.status == "ok") {
          r.m1_ps = x[0];
          r.t50_ps = x[1];
          r.t10_ps = x[2];
          r.t90_ps = x[3];
        }
      }
      r.points = static_cast<long>(points);
      out.push_back(r);
    }
  }
  return out;
}

}  // namespace tla::spice
