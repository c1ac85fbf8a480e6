// D2M beside ln(2) T_D
#include "report/delay_metrics.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>

#include "util/error.hpp"

namespace tla::report {

namespace {

std::string num(double v, const char* format) {
  char b[40];
  std::snprintf(b, sizeof b, format, v);
  return b;
}

double median(std::vector<double> v) {
  std::sort(v.begin(), v.end());
  const size_t n = v.size();
  return n % 2 ? v[n / 2] : (v[n / 2 - 1] + v[n / 2]) / 2;
}

std::string sink_table(const std::vector<const SinkD2m*>& rows) {
  std::ostringstream o;
  o << "| sink | depth | r | t50 ps | ln(2)*T_D ps | error % | D2M ps | error % |\n|---|---:|---:|---:|---:|---:|---:|---:|\n";
  for (const auto* s : rows)
    o << "| " << s->net << "/" << s->sink << " | " << s->depth << " | " << num(s->r(), "%.4g") << " | " << num(s->t50_ps, "%.4g") << " | "
      << num(s->ln2_td_ps, "%.4g") << " | " << num(s->ln2_error_pct(), "%+.2f") << " | " << num(s->d2m_ps, "%.4g") << " | "
      << num(s->d2m_error_pct(), "%+.2f") << " |\n";
  return o.str();
}

}  // namespace

SinkD2m sink_d2m(const proof::ElmoreRow& e, const proof::MeasuredRow& m) {
  if (m.status != "ok" || !(m.t50_ps > 0)) throw RunError(e.net + "/" + e.sink + ": no measured t50 for D2M");
  if (!(e.td_ps > 0) || !(e.m2_ps2 > 0)) throw RunError(e.net + "/" + e.sink + ": no D2M without a positive T_D and m2");
  SinkD2m s;
  s.net = e.net;
  s.sink = e.sink;
  s.family = e.family;
  s.depth = e.depth;
  s.td_ps = e.td_ps;
  s.m2_ps2 = e.m2_ps2;
  s.m2_spice_ps2 = m.m2_ps2;
  s.t50_ps = m.t50_ps;
  s.ln2_td_ps = std::log(2.0) * e.td_ps;
  s.d2m_ps = std::log(2.0) * e.td_ps * e.td_ps / std::sqrt(e.m2_ps2);
  return s;
}

Closer closer(const SinkD2m& s) {
  if (std::abs(s.d2m_ps - s.ln2_td_ps) <= 1e-9 * s.t50_ps) return Closer::equal;
  return std::abs(s.d2m_ps - s.t50_ps) < std::abs(s.ln2_td_ps - s.t50_ps) ? Closer::d2m : Closer::ln2_td;
}

std::string d2m_section(const std::vector<SinkD2m>& sinks) {
  // Count by family
  struct Family {
    std::vector<double> r;
    double m2_worst = 0;
    int counts[3] = {0, 0, 0};
  };
  std::map<std::string, Family> families;
  std::vector<const SinkD2m*> ln2_closer, gains;
  for (const auto& s : sinks) {
    Family& f = families[s.family];
    f.r.push_back(s.r());
    f.m2_worst = std::max(f.m2_worst, std::abs(s.m2_ps2 - s.m2_spice_ps2) / s.m2_spice_ps2 * 100);
    const Closer c = closer(s);
    ++f.counts[static_cast<int>(c)];
    if (c == Closer::ln2_td) ln2_closer.push_back(&s);
    if (c == Closer::d2m) gains.push_back(&s);
  }

  // Write the tables
  std::ostringstream o;
  o << "## Second moment and D2M\n\n"
    << "m2 is the engine's second moment (G m2 = C m1, elmore.csv), and ngspice's is the integral of t(1 - v/V) under the step, "
       "from the same session as m1. D2M takes the engine's m1 = T_D and m2. Where r = m2/m1^2 is 1, a single pole, D2M equals "
       "ln(2)*T_D, and the two are counted as equal.\n\n"
    << "| family | sinks | worst m2 error % | r min | r median | r max | D2M closer | ln(2)*T_D closer | equal |\n"
    << "|---|---:|---:|---:|---:|---:|---:|---:|---:|\n";
  for (const auto& [name, f] : families)
    o << "| " << name << " | " << f.r.size() << " | " << num(f.m2_worst, "%.3f") << " | " << num(*std::min_element(f.r.begin(), f.r.end()), "%.4g")
      << " | " << num(median(f.r), "%.4g") << " | " << num(*std::max_element(f.r.begin(), f.r.end()), "%.4g") << " | " << f.counts[0] << " | "
      << f.counts[1] << " | " << f.counts[2] << " |\n";
  o << "\n### Sinks where ln(2)*T_D is closer to t50 than D2M\n\n";
  if (ln2_closer.empty()) o << "None.\n";
  else o << sink_table(ln2_closer);

  // Rank D2M's gains
  const auto gain = [](const SinkD2m* s) { return std::abs(s->ln2_error_pct()) - std::abs(s->d2m_error_pct()); };
  std::stable_sort(gains.begin(), gains.end(), [&](const SinkD2m* a, const SinkD2m* b) { return gain(a) > gain(b); });
  if (gains.size() > 10) gains.resize(10);
  o << "\n### The ten sinks where D2M gains the most on ln(2)*T_D\n\n";
  if (gains.empty()) o << "None.\n";
  else o << sink_table(gains);
  return o.str();
}

}  // namespace tla::report
