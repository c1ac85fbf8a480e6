// Two-moment wire models
#include "wire/model.hpp"

#include <boost/math/tools/roots.hpp>
#include <cmath>
#include <cstdint>

#include "rc/elmore.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

namespace tla::wire {

std::string kind_name(Kind kind) {
  switch (kind) {
    case Kind::two_poles: return "two_poles";
    case Kind::one_pole: return "one_pole";
    case Kind::pole_zero: return "pole_zero";
    case Kind::refused: break;
  }
  return "refused";
}

SinkModel fit_sink(const std::string& sink, double m1_ps, double m2_ps2) {
  if (!(m1_ps > 0) || !(m2_ps2 > 0) || !std::isfinite(m1_ps) || !std::isfinite(m2_ps2))
    throw RunError("sink " + sink + ": no model for m1 " + format_number(m1_ps) + " ps, m2 " + format_number(m2_ps2) + " ps^2");
  SinkModel m;
  m.sink = sink;
  m.m1_ps = m1_ps;
  m.m2_ps2 = m2_ps2;
  m.r = m2_ps2 / (m1_ps * m1_ps);
  m.d2m_ps = std::log(2.0) * m1_ps * m1_ps / std::sqrt(m2_ps2);

  // Choose the kind by r
  if (m.r < 0.75) return m;
  if (std::abs(m.r - 1) <= kOnePole) {
    m.kind = Kind::one_pole;
    m.tau1_ps = m1_ps;
  } else if (m.r < 1) {
    // tau1 tau2 = m1^2 - m2 and tau1 + tau2 = m1
    m.kind = Kind::two_poles;
    const double root = std::sqrt(std::max(0.0, 4 * m2_ps2 - 3 * m1_ps * m1_ps));
    m.tau1_ps = (m1_ps + root) / 2;
    m.tau2_ps = (m1_ps * m1_ps - m2_ps2) / m.tau1_ps;
  } else {
    m.kind = Kind::pole_zero;
    m.tau_p_ps = m2_ps2 / m1_ps;
    m.tau_z_ps = m.tau_p_ps - m1_ps;
  }
  return m;
}

double step_remaining(const SinkModel& m, double t) {
  switch (m.kind) {
    case Kind::one_pole: return std::exp(-t / m.tau1_ps);
    case Kind::pole_zero: return std::exp(-t / m.tau_p_ps) / m.r;
    case Kind::two_poles: {
      // (a e^(-t/a) - b e^(-t/b)) / (a - b) as e^(-t/a) (1 + (t/a) expm1(x)/x), which stays exact as b nears a.
      const double a = m.tau1_ps, b = m.tau2_ps, x = t * (b - a) / (a * b);
      const double ratio = x == 0 ? 1 : std::expm1(x) / x;
      return std::exp(-t / a) * (1 + t / a * ratio);
    }
    case Kind::refused: break;
  }
  throw RunError("sink " + m.sink + " has no model");
}

StepFigures step_figures(const SinkModel& m) {
  StepFigures out;
  double* times[3] = {&out.t10_ps, &out.t50_ps, &out.t90_ps};
  const double levels[3] = {0.1, 0.5, 0.9};
  for (int q = 0; q < 3; ++q) {
    const double left = 1 - levels[q];
    switch (m.kind) {
      case Kind::one_pole: *times[q] = m.tau1_ps * std::log(1 / left); break;
      case Kind::pole_zero: *times[q] = m.r * left < 1 ? m.tau_p_ps * std::log(1 / (m.r * left)) : 0; break;
      case Kind::two_poles: {
        // 1 - v/V lies under (1 + t/tau1) e^(-t/tau1), which is 0.092 at 4 tau1, so [0, 4 tau1] brackets every level.
        const auto f = [&](double t) { return step_remaining(m, t) - left; };
        const double hi = 4 * m.tau1_ps;
        if (!(f(hi) < 0)) throw RunError("sink " + m.sink + ": no bracket for its " + format_number(levels[q] * 100) + "% time");
        std::uintmax_t iterations = 100;
        const auto bracket = boost::math::tools::toms748_solve(f, 0.0, hi, levels[q], f(hi),
                                                               boost::math::tools::eps_tolerance<double>(50), iterations);
        if (iterations >= 100) throw RunError("sink " + m.sink + ": the root search took its 100 iterations");
        *times[q] = (bracket.first + bracket.second) / 2;
        out.iterations += static_cast<int>(iterations);
        break;
      }
      case Kind::refused: throw RunError("sink " + m.sink + " has no model");
    }
  }
  return out;
}

PiModel pi_from_moments(double y1, double y2, double y3, const std::string& tree) {
  if (!(y1 > 0) || !(y2 < 0) || !(y3 > 0))
    throw RunError("tree " + tree + ": no pi model for y1 " + format_number(y1) + " fF, y2 " + format_number(y2) + " fF ps, y3 " +
                   format_number(y3) + " fF ps^2");
  PiModel p;
  p.y1_ff = y1;
  p.y2_ff_ps = y2;
  p.y3_ff_ps2 = y3;
  p.c_far_ff = y2 * y2 / y3;
  p.c_near_ff = y1 - p.c_far_ff;
  // Refuse moments no RC tree has
  if (p.c_near_ff < 0)
    throw RunError("tree " + tree + ": the pi model's near capacitance is negative (" + format_number(p.c_near_ff) + " fF from y1 " +
                   format_number(y1) + " fF, y2 " + format_number(y2) + " fF ps, y3 " + format_number(y3) + " fF ps^2)");
  p.r_ohm = -y3 * y3 / (y2 * y2 * y2) / rc::kOhmFemtofaradToPs;
  return p;
}

PiModel pi_model(const rc::Tree& tree) {
  rc::ElmoreWorkspace work;
  std::vector<rc::SinkDelay> sinks;
  rc::elmore_into(tree, work, sinks);
  double y1 = 0, y2 = 0, y3 = 0;
  for (size_t k = 0; k < tree.nodes.size(); ++k) {
    const double c = tree.nodes[k].c_wire_ff + tree.nodes[k].c_pin_ff;
    y1 += c;
    y2 -= c * (work.tint[k] + work.text[k]);
    y3 += c * work.m2[k];
  }
  return pi_from_moments(y1, y2, y3, tree.name);
}

std::vector<SinkModel> fit_tree(const rc::Tree& tree) {
  std::vector<SinkModel> out;
  for (const auto& d : rc::elmore(tree)) {
    try {
      out.push_back(fit_sink(d.sink, d.td_ps, d.m2_ps2));
    } catch (const RunError& e) {
      throw RunError("tree " + tree.name + ", " + e.what());
    }
  }
  return out;
}

}  // namespace tla::wire
