// Two-moment wire models
#pragma once
#include <string>
#include <vector>

#include "rc/tree.hpp"

namespace tla::wire {

enum class Kind { two_poles, one_pole, pole_zero, refused };

std::string kind_name(Kind kind);

// A sink's transfer function matches m1 and m2 exactly, chosen by r = m2/m1^2: two real poles for 3/4 <= r < 1,
// one pole at r = 1 (within kOnePole), a pole and a zero for r > 1. A sink with r < 3/4 has no such model and is
// refused, never fitted with complex poles.
struct SinkModel {
  std::string sink;
  double m1_ps = 0, m2_ps2 = 0, r = 0;
  Kind kind = Kind::refused;
  // two_poles: tau1 >= tau2; one_pole: tau1; pole_zero: tau_p, tau_z
  double tau1_ps = 0, tau2_ps = 0, tau_p_ps = 0, tau_z_ps = 0;
  double d2m_ps = 0;
};

constexpr double kOnePole = 1e-9;

SinkModel fit_sink(const std::string& sink, double m1_ps, double m2_ps2);

// The step response's 10%, 50% and 90% times, in closed form except for two poles, where each is a bracketed
// root search (TOMS 748) whose iterations are counted. A pole and a zero jumps to 1 - 1/r at once, so a level
// below that is reached at 0.
struct StepFigures {
  double t10_ps = 0, t50_ps = 0, t90_ps = 0;
  int iterations = 0;
  double t1090_ps() const { return t90_ps - t10_ps; }
};

StepFigures step_figures(const SinkModel& model);

// 1 - v/V of the model's step response at t
double step_remaining(const SinkModel& model, double t_ps);

// The driver pin's load, C_near on the pin and R to C_far, from the admittance moments y1 = C_total, y2 and y3
// (O'Brien and Savarino): C_far = y2^2/y3, C_near = y1 - C_far, R = -y3^2/y2^3.
struct PiModel {
  double y1_ff = 0, y2_ff_ps = 0, y3_ff_ps2 = 0;
  double c_near_ff = 0, r_ohm = 0, c_far_ff = 0;
};

PiModel pi_from_moments(double y1_ff, double y2_ff_ps, double y3_ff_ps2, const std::string& tree);

// y2 = -sum C_k m1(k) and y3 = sum C_k m2(k) over every node, from the Elmore walk's moments.
PiModel pi_model(const rc::Tree& tree);

// Every sink of the tree in its sink order
std::vector<SinkModel> fit_tree(const rc::Tree& tree);

}  // namespace tla::wire
