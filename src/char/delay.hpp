// Delay tables of the arcs
#pragma once
#include <map>
#include <string>
#include <vector>

#include "char/arcs.hpp"
#include "liberty/table.hpp"

namespace tla::chr {

// Hold one measured event
struct Measurement {
  std::string arc, side_state;
  double slew_ps = 0, load_ff = 0;
  int event = 0;
  std::string edge;
  double delay_ps = 0, transition_ps = 0;
};

struct PinCap {
  std::string pin;
  double rise_ff = 0, fall_ff = 0;
};

// Write and read the results
void write_measurements(const std::string& path, const std::vector<Measurement>& rows);
std::vector<Measurement> read_measurements(const std::string& path, std::vector<long>* lines = nullptr);
void write_pin_caps(const std::string& path, const std::vector<PinCap>& rows);
std::vector<PinCap> read_pin_caps(const std::string& path);

// Hold each arc's axes
using GridAxes = std::map<std::string, std::pair<std::vector<double>, std::vector<double>>>;
void write_grid(const std::string& path, const GridAxes& axes);
GridAxes read_grid(const std::string& path);

// Every measurement of the arc lies on the grid or on one of its midpoints, where the last round measured.
void check_on_grid(const std::vector<Measurement>& rows, const std::vector<long>& lines, const std::string& path,
                   const std::string& arc, const std::vector<double>& index_1, const std::vector<double>& index_2);

// Take the slowest side state
struct Slowest {
  double value = 0;
  std::string side_state;
};
Slowest slowest(const std::map<std::string, double>& by_side_state);

struct ArcTables {
  liberty::Table cell_rise, cell_fall, rise_transition, fall_transition;
};

// Each entry is the slowest over the side states, and each measurement's edge goes through table_edge.
ArcTables arc_tables(const std::vector<Measurement>& rows, const std::string& arc, const std::vector<std::string>& side_states,
                     const std::vector<double>& index_1, const std::vector<double>& index_2);

// At every midpoint, arithmetic as STA interpolates, the tables' lookup is held to the slowest measured value. A
// miss is over both max_pct of the measured value and max_ps.
struct BetweenMiss {
  std::string table;
  double slew_ps = 0, load_ff = 0, table_ps = 0, measured_ps = 0;
  double error_pct() const;
};
struct BetweenCheck {
  double error_max_pct = 0;
  double error_max_ps = 0;
  std::vector<BetweenMiss> misses;
};
BetweenCheck check_between(const ArcTables& tables, const std::vector<Measurement>& rows, const std::string& arc,
                           const std::vector<std::string>& side_states, double max_pct, double max_ps);

std::vector<double> midpoints(const std::vector<double>& axis);

// Take charge over swing
PinCap pin_cap_of(const std::string& pin, double charge_rise, double charge_fall, double vdd);

}  // namespace tla::chr
