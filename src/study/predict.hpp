// P1, the table and Elmore
#pragma once
#include <string>

#include "liberty/writer.hpp"
#include "rc/tree.hpp"

namespace tla::study {

struct Arrival {
  double driver_ps = 0, wire_ps = 0;
  double arrival_ps() const { return driver_ps + wire_ps; }
};

// Pick cell_rise or cell_fall
const liberty::Table& delay_table(const liberty::Timing& timing, const std::string& edge);

// The table's bilinear lookup at C_total is the driver part, and the engine's own ln(2) * T_D the wire part.
Arrival predict_p1(const liberty::Timing& timing, const std::string& edge, double slew_ps, double c_total_ff, double t50_est_ps);

// The SPEF writer is exact, so a tree rewritten for a cell must hold the committed tree's values bit for bit, with
// only the driver renamed.
void check_same_rc(const rc::Tree& committed, const rc::Tree& rewritten, const std::string& driver_name);

}  // namespace tla::study
