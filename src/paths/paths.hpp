// Timed-path gate
#pragma once
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include "char/arcs.hpp"

namespace tla::paths {

struct PathPin {
  std::string pin;
  bool rise = true;
  double arrival_ps = 0;
};

// The start is the launching clock edge, plus the input external delay of a data port. It leaves out drive_ps, the
// zero-load delay of the port's driving cell.
struct StaPath {
  std::string startpoint, endpoint;
  double start_ps = 0;
  double drive_ps = 0;
  std::vector<PathPin> pins;
  long line = 0;

  // Key by "clk^ u1/CLK^ u1/QNv"
  std::string signature() const;
};

// sta/paths.tcl lists the paths with `report_checks -unconstrained -format full_clock_expanded -fields
// {input_pins}`. A path must start at a port, borrow no time through a latch and carry no required part. The
// port's time less its delay, the driving cell's, must agree with the input external delay where OpenSTA prints
// one. The drivers that the SPEF leaves unannotated must be exactly the unwired input ports.
std::vector<StaPath> read_sta_paths(const std::string& text, const std::string& file, const std::set<std::string>& unwired = {});

// The port's ramp drives the written cell's input from_pin, and its output to_pin is the port. OpenSTA gets it as
// set_driving_cell, ngspice as an instance of the cell.
struct Drive {
  std::string port, cell, from_pin, to_pin;
  std::map<std::string, bool> ties;
  std::string file;
  long line = 0;
};

// Read NAME.drive.csv
std::vector<Drive> read_drives(const std::string& path);

// OpenSTA takes a driving cell's delay less its delay at zero load as the port's arrival, so a path's start stands
// for the driving cell's input plus that delay. sta/drives.tcl reports it with report_dcalc on an unloaded
// instance of each driving cell.
std::string drives_verilog(const std::vector<Drive>& drives);

struct ZeroLoad {
  double rise_ps = 0, fall_ps = 0;
};

// Read the zero-load delays
std::map<std::string, ZeroLoad> read_drive_delays(const std::string& text, const std::string& file, const std::vector<Drive>& drives,
                                                  double slew_ps);

// Add each port's zero-load delay
void add_drive_delays(std::vector<StaPath>& paths, const std::map<std::string, ZeroLoad>& delays);

// An event moves one or more ports the same way at one time. The transient ends settle_ps after the last one.
struct Event {
  std::string name;
  double time_ps = 0;
  bool rise = true;
  std::vector<std::string> ports;
  long line = 0;
};

struct Stimulus {
  std::map<std::string, bool> port_level;
  std::map<std::string, bool> state;
  std::vector<Event> events;
  double end_ps = 0;

  const Event& event(const std::string& name) const;
  // Find the next event after e, or the next one that moves one of ports, else the end
  double window_end_ps(const Event& e) const;
  double window_end_ps(const Event& e, const std::set<std::string>& ports) const;
};

// The gate's settling time after the last event, for both designs
constexpr double kSettlePs = 300;

// Read NAME.events.csv and NAME.state.csv
Stimulus read_stimulus(const std::string& events_path, const std::string& state_path, double settle_ps);

// The pairing was written before the first measurement: each path's signature and the event that launches it.
struct Pairing {
  std::string file;
  std::map<std::string, std::pair<std::string, long>> event_of;
};
Pairing read_pairing(const std::string& path);

// Read ngspice's wrdata output
struct Waves {
  std::vector<double> time_ps;
  std::map<std::string, std::vector<double>> volts;
  const std::vector<double>& node(const std::string& name) const;
};
Waves read_waves(const std::string& text, const std::string& file);

// Interpolate the first crossing
std::optional<double> first_crossing(const std::vector<double>& time_ps, const std::vector<double>& v, double level, bool rise,
                                     double from_ps, double to_ps);

// Take the threshold voltages
struct EdgeLevels {
  double input_rise_v = 0, input_fall_v = 0, output_rise_v = 0, output_fall_v = 0;
};
EdgeLevels edge_levels(const chr::Thresholds& thresholds);

struct PinArrival {
  std::string path, pin;
  bool rise = true;
  double sta_ps = 0, spice_ps = 0, error_pct = 0;
};

// paths counts the paired paths, timed_paths those of them with a pin compared.
struct Comparison {
  std::vector<PinArrival> arrivals;
  std::vector<std::string> missing;
  std::vector<std::string> unpaired;
  int paths = 0;
  int timed_paths = 0;
};

// ngspice's arrival is the pin's crossing after the launching port's source, the driving cell's input, both within
// the event's window. A pin on the port's own node (no wire between) is not compared, and OpenSTA must give it 0. OpenSTA's is the pin's arrival after the path's start plus the path's drive_ps. With fanin
// (fanin_ports), a pin's window ends at the next event that moves a port in its fan-in, because no other event can
// move it; without it, at the next event of any port.
Comparison compare_paths(const std::vector<StaPath>& paths, const Pairing& pairing, const Stimulus& stimulus, const Waves& waves,
                         const std::map<std::string, std::string>& node, const std::map<std::string, std::string>& source,
                         const std::vector<std::string>& outputs, const EdgeLevels& levels,
                         const std::map<std::string, std::set<std::string>>* fanin = nullptr);

// Every pin must lie within limit_pct of ngspice, and an arrival that ngspice does not measure above zero is a miss.
struct Gate {
  int paths = 0, pins = 0;
  double worst_pct = 0;
  std::optional<PinArrival> worst;
  std::vector<std::string> misses;
};
// The bound at every pin of both designs
constexpr double kLimitPct = 10;
Gate judge(const std::vector<PinArrival>& arrivals, int paths, double limit_pct);

}  // namespace tla::paths
