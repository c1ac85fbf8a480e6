#pragma once
// Delay and transition tables of a cell's arcs from arc runs, the slowest over the side states, and the check
// between grid points that decides where the grid needs more points.
#include <map>
#include <string>
#include <vector>

#include "char/arcs.hpp"
#include "liberty/table.hpp"

namespace tla::chr {

// One measured event: a row of measurements.csv.
struct Measurement {
  std::string arc, side_state;
  double slew_ps = 0, load_ff = 0;
  int event = 0;
  std::string edge;  // the output edge the plan gave the event
  double delay_ps = 0, transition_ps = 0;
};

struct PinCap {
  std::string pin;
  double rise_ff = 0, fall_ff = 0;
};

void write_measurements(const std::string& path, const std::vector<Measurement>& rows);
std::vector<Measurement> read_measurements(const std::string& path, std::vector<long>* lines = nullptr);
void write_pin_caps(const std::string& path, const std::vector<PinCap>& rows);
std::vector<PinCap> read_pin_caps(const std::string& path);

// The axes of each arc's tables, as grid.csv holds them: arc -> index_1 (slews, ps) and index_2 (loads, fF).
using GridAxes = std::map<std::string, std::pair<std::vector<double>, std::vector<double>>>;
void write_grid(const std::string& path, const GridAxes& axes);
// A value that does not rise along its axis, an axis other than index_1 and index_2, and an axis of fewer than two
// points are InputErrors at their line.
GridAxes read_grid(const std::string& path);

// Every measurement of the arc lies on the grid or on one of its midpoints, where the last round measured; a
// measurement elsewhere is an InputError at its line of the measurements file (lines as read_measurements gave).
void check_on_grid(const std::vector<Measurement>& rows, const std::vector<long>& lines, const std::string& path,
                   const std::string& arc, const std::vector<double>& index_1, const std::vector<double>& index_2);

// The slowest value over side states and the state that gives it; an empty set is an error.
struct Slowest {
  double value = 0;
  std::string side_state;
};
Slowest slowest(const std::map<std::string, double>& by_side_state);

struct ArcTables {
  liberty::Table cell_rise, cell_fall, rise_transition, fall_transition;
};

// Tables of one arc on the axes given, each entry the slowest over side states; the edge of each measurement
// goes through table_edge. A grid point without a measurement of every side state and edge is an InputError.
ArcTables arc_tables(const std::vector<Measurement>& rows, const std::string& arc, const std::vector<std::string>& side_states,
                     const std::vector<double>& index_1, const std::vector<double>& index_2);

// Between-point check: at every midpoint (arithmetic, as STA interpolates), the tables' lookup against the
// slowest measured value. A miss is over both max_pct of the measured value and max_ps.
struct BetweenMiss {
  std::string table;
  double slew_ps = 0, load_ff = 0, table_ps = 0, measured_ps = 0;
  double error_pct() const;
};
struct BetweenCheck {
  double error_max_pct = 0;  // largest error over the midpoints, as a share of the measured value
  double error_max_ps = 0;
  std::vector<BetweenMiss> misses;
};
BetweenCheck check_between(const ArcTables& tables, const std::vector<Measurement>& rows, const std::string& arc,
                           const std::vector<std::string>& side_states, double max_pct, double max_ps);

std::vector<double> midpoints(const std::vector<double>& axis);

// Pin capacitance from the charges the deck measured (coulombs, the source's sign), in fF; a charge of the wrong
// sign is a RunError.
PinCap pin_cap_of(const std::string& pin, double charge_rise, double charge_fall, double vdd);

}  // namespace tla::chr
