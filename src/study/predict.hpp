#pragma once
// P1: the written Liberty's delay table at the tree's total capacitance plus ln(2) * T_D of the sink
#include <string>

#include "liberty/writer.hpp"
#include "rc/tree.hpp"

namespace tla::study {

struct Arrival {
  double driver_ps = 0, wire_ps = 0;
  double arrival_ps() const { return driver_ps + wire_ps; }
};

// cell_rise for an output edge rise, cell_fall for fall; anything else is an InputError.
const liberty::Table& delay_table(const liberty::Timing& timing, const std::string& edge);

// The table's bilinear lookup at (slew, C_total) is the driver part, t50_est (ln(2) * T_D, the engine's own
// estimate) the wire part.
Arrival predict_p1(const liberty::Timing& timing, const std::string& edge, double slew_ps, double c_total_ff, double t50_est_ps);

// The tree as rewritten for a cell must hold the committed tree's nodes, resistors and capacitances bit for
// bit (the writer is exact, and a node's two *CAP lines are written as their sum), with only the driver renamed
// to driver_name; a difference is an InputError naming the node.
void check_same_rc(const rc::Tree& committed, const rc::Tree& rewritten, const std::string& driver_name);

}  // namespace tla::study
