// P1, the table and Elmore
#include "study/predict.hpp"

#include "util/csv.hpp"
#include "util/error.hpp"

namespace tla::study {

const liberty::Table& delay_table(const liberty::Timing& timing, const std::string& edge) {
  if (edge == "rise") return timing.cell_rise;
  if (edge == "fall") return timing.cell_fall;
  throw InputError("edge", 0, "output edge '" + edge + "' is neither rise nor fall");
}

Arrival predict_p1(const liberty::Timing& timing, const std::string& edge, double slew_ps, double c_total_ff, double t50_est_ps) {
  const liberty::Table& table = delay_table(timing, edge);
  table.check("cell_" + edge + " of " + timing.related_pin);
  return {table.lookup(slew_ps, c_total_ff), t50_est_ps};
}

void check_same_rc(const rc::Tree& committed, const rc::Tree& rewritten, const std::string& driver_name) {
  const auto fail = [&](const std::string& what) { throw InputError(rewritten.name, 0, "rewritten for the cell, " + what); };
  // Compare bit for bit
  const auto same = [](double a, double b) { return a == b; };
  if (committed.name != rewritten.name) fail("the net is named " + rewritten.name + ", not " + committed.name);
  if (committed.nodes.size() != rewritten.nodes.size())
    fail(std::to_string(rewritten.nodes.size()) + " nodes against the committed " + std::to_string(committed.nodes.size()));
  if (rewritten.nodes[0].name != driver_name) fail("the driver is " + rewritten.nodes[0].name + ", not " + driver_name);
  const auto name_of = [&](const rc::Tree& t, int k) { return k == 0 ? std::string("(driver)") : t.nodes[k].name; };
  for (size_t k = 0; k < committed.nodes.size(); ++k) {
    const int j = k == 0 ? 0 : rewritten.find(committed.nodes[k].name);
    if (j < 0) fail("node " + committed.nodes[k].name + " is missing");
    const rc::Node &a = committed.nodes[k], &b = rewritten.nodes[j];
    const std::string where = "node " + name_of(committed, static_cast<int>(k)) + ": ";
    if (!same(a.c_wire_ff, b.c_wire_ff)) fail(where + "*CAP " + format_exact(b.c_wire_ff) + " against " + format_exact(a.c_wire_ff));
    if (!same(a.c_pin_ff, b.c_pin_ff) || a.is_sink != b.is_sink) fail(where + "the sink or its pin capacitance differs");
    if (k == 0) continue;
    if (name_of(committed, a.parent) != name_of(rewritten, b.parent)) fail(where + "its resistor runs to another node");
    if (!same(a.r_parent_ohm, b.r_parent_ohm)) fail(where + "*RES " + format_exact(b.r_parent_ohm) + " against " + format_exact(a.r_parent_ohm));
  }
}

}  // namespace tla::study
