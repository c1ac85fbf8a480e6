// Step deck of one tree
#include "proof/step.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>
#include <sstream>

#include "spice/deck.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

namespace tla::proof {

std::vector<Stage> plan_stages(double t_r_ps, double tstop_ps, double decades) {
  if (!(t_r_ps > 0) || !(tstop_ps > t_r_ps) || !(decades > 0))
    throw RunError("no time stages for t_r " + format_number(t_r_ps) + " ps, tstop " + format_number(tstop_ps) + " ps");
  const double span = std::log10(tstop_ps / t_r_ps);
  const int count = std::max(1, static_cast<int>(std::ceil(span / decades - 1e-9)));
  std::vector<Stage> out;
  double from = 0;
  for (int k = 1; k <= count; ++k) {
    const double to = k == count ? tstop_ps : t_r_ps * std::pow(10.0, span * k / count);
    out.push_back({from, to});
    from = to;
  }
  return out;
}

std::vector<Capacitor> scan_capacitors(const std::string& sp_text) {
  std::vector<Capacitor> out;
  std::istringstream in(sp_text);
  std::string line;
  while (std::getline(in, line)) {
    const auto w = words_of(lower_case(line));
    if (w.size() < 4 || w[0][0] != 'c') continue;
    out.push_back({w[0], w[1], w[2]});
  }
  return out;
}

namespace {

std::string seconds(double ps) { return format_number(ps * 1e-12); }

// Take a capacitor's last voltage
std::string voltage_at_end(const Capacitor& c) {
  const auto node = [](const std::string& n) { return n == "0" || n == "gnd" ? std::string() : "v(" + n + ")[length(time) - 1]"; };
  const std::string a = node(c.node_a), b = node(c.node_b);
  if (a.empty() && b.empty()) return "0";
  if (b.empty()) return a;
  if (a.empty()) return "-" + b;
  return a + " - " + b;
}

}  // namespace

std::string fill_step_deck(const std::string& step_template, const std::string& stage_template, const StepInput& in,
                           const std::string& step_name, const std::string& stage_name) {
  if (in.stages.empty()) throw RunError("tree " + in.tree + " has no time stage");
  const bool staged = in.stages.size() > 1;
  std::string sinks;
  for (const auto& s : in.sinks) sinks += (sinks.empty() ? "" : " ") + s;

  // Save sinks and staged nodes
  std::vector<std::string> saved{"in"};
  std::set<std::string> seen{"in", "0", "gnd"};
  for (const auto& s : in.sinks)
    if (seen.insert(s).second) saved.push_back(s);
  if (staged)
    for (const auto& c : in.capacitors)
      for (const auto& n : {c.node_a, c.node_b})
        if (seen.insert(n).second) saved.push_back(n);
  std::string save;
  for (size_t i = 0; i < saved.size(); ++i)
    save += (i == 0 ? ".save" : i % 16 == 0 ? "\n+" : "") + std::string(" v(") + saved[i] + ")";

  // Fill one block a stage
  std::string blocks;
  for (size_t k = 0; k < in.stages.size(); ++k) {
    const Stage& st = in.stages[k];
    const double tspan = st.to_ps - st.from_ps;

    // Hand the voltages over
    std::string hand_over;
    if (k > 0) {
      hand_over = "* hold the source at 0 and start every capacitor from the voltage the stage before ended with\n";
      hand_over += "alter @vdrv[pwl] = [ 0 0 1 0 ]\n";
      for (const auto& c : in.capacitors) hand_over += "alter @" + c.name + "[ic] = " + voltage_at_end(c) + "\n";
      hand_over += "destroy";
    }

    // Make the first step, tstep/100, a hundredth of the ramp in stage 1 and a hundred-thousandth of the elapsed
    // time later.
    const double tstep = k == 0 ? in.t_r_ps : st.from_ps / 1000;
    blocks += spice::fill(stage_template,
                   {{"tree", in.tree},
                    {"stage", std::to_string(k + 1)},
                    {"stages", std::to_string(in.stages.size())},
                    {"hand_over", hand_over},
                    {"tstep", seconds(tstep)},
                    {"tspan", seconds(tspan)},
                    {"tmax", seconds(tspan / 2000)},
                    {"uic", k == 0 ? "" : "uic"},
                    {"sinks", sinks},
                    {"vdd", format_number(in.vdd)}},
                   stage_name);
  }

  return spice::fill(step_template,
              {{"tree", in.tree},
               {"sp_path", in.sp_path},
               {"vdd", format_number(in.vdd)},
               {"t_r", seconds(in.t_r_ps)},
               {"save", save},
               {"stages", blocks}},
              step_name);
}

}  // namespace tla::proof
