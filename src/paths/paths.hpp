#pragma once
// The timed-path gate: OpenSTA's paths against the ngspice edges their launch edges cause
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "char/arcs.hpp"

namespace tla::paths {

// One pin of a path as OpenSTA reports it: INST/PIN or a port, its edge and its arrival after the path's start.
struct PathPin {
  std::string pin;
  bool rise = true;
  double arrival_ps = 0;
};

struct StaPath {
  std::string startpoint, endpoint;
  double start_ps = 0;        // the launching clock edge, plus the input external delay of a data port
  double drive_ps = 0;        // the zero-load delay of the port's driving cell, which the start leaves out
  std::vector<PathPin> pins;  // from the launching port to the endpoint
  long line = 0;              // its Startpoint line in the log

  // The pins and edges in order, as "clk^ u1/CLK^ u1/QNv": the key of the pairing.
  std::string signature() const;
};

// OpenSTA's log of sta/paths.tcl: no Warning or Error line, every driver annotated by the SPEF, and the paths
// of `report_checks -unconstrained -format full_clock_expanded -fields {input_pins}` between the markers
// tla_paths and tla_end. A path must start at a port, borrow no time through a latch and carry no required
// part; any line of a path that is not read, and a log cut short, are refused with the log's line.
// The path's start is the port's time less the port's delay (the driving cell's), which must agree with the
// input external delay line where OpenSTA prints one; every pin's arrival is taken from that start.
std::vector<StaPath> read_sta_paths(const std::string& text, const std::string& file);

// The testbench drive of an input port: a written cell whose input from_pin the port's ramp drives and whose
// output to_pin is the port, with its other inputs tied. OpenSTA gets it as set_driving_cell, ngspice as an
// instance of the cell.
struct Drive {
  std::string port, cell, from_pin, to_pin;
  std::map<std::string, bool> ties;  // input pin -> level
  std::string file;
  long line = 0;
};

// Reads NAME.drive.csv (port,cell,from_pin,to_pin,ties; ties as PIN=0 or PIN=1, space-separated). A port
// driven twice, a garbled tie and a table with no row are refused with file and line.
std::vector<Drive> read_drives(const std::string& path);

// OpenSTA takes a driving cell's delay less its delay at zero load (its intrinsic delay) as the port's arrival,
// so a path's start stands for the driving cell's input plus that delay. sta/drives.tcl reports it with
// report_dcalc on an unloaded instance of each driving cell (module tla_drives of drives_verilog).
std::string drives_verilog(const std::vector<Drive>& drives);

// The zero-load delay of one driving cell to its output's rise and fall.
struct ZeroLoad {
  double rise_ps = 0, fall_ps = 0;
};

// Reads the log of sta/drives.tcl: after each marker "tla_drive PORT", report_dcalc's arcs from_pin to to_pin,
// one a direction of the output, each at an input transition of slew_ps and an output capacitance of zero.
// A Warning or Error line, a port or arc that is missing or given twice and a garbled value are refused.
std::map<std::string, ZeroLoad> read_drive_delays(const std::string& text, const std::string& file, const std::vector<Drive>& drives,
                                                  double slew_ps);

// Sets each path's drive_ps from its launching port's driving cell and edge.
void add_drive_delays(std::vector<StaPath>& paths, const std::map<std::string, ZeroLoad>& delays);

// The stimulus of the design's transient: the input ports' levels and each instance's state (IQ) at the start,
// and the named edges that follow. An event moves one or more ports the same way at one time.
struct Event {
  std::string name;
  double time_ps = 0;
  bool rise = true;
  std::vector<std::string> ports;
  long line = 0;
};

struct Stimulus {
  std::map<std::string, bool> port_level;  // input port -> level at the start
  std::map<std::string, bool> state;       // instance -> IQ at the start
  std::vector<Event> events;               // in time order
  double end_ps = 0;                       // the transient's end: settle_ps after the last event

  const Event& event(const std::string& name) const;  // InputError if absent
  double window_end_ps(const Event& e) const;          // the next event's time, or the end
};

// Reads NAME.events.csv (event,time_ps,edge,ports; ports space-separated) and NAME.state.csv (kind,name,level;
// kind port or instance, level 0 or 1). Events at one time, a port moved to the level it holds, an edge
// other than rise or fall and a port with no start level are refused with file and line.
Stimulus read_stimulus(const std::string& events_path, const std::string& state_path, double settle_ps);

// The pairing written before the first measurement: each path, by its signature, and the event whose edge
// launches it.
struct Pairing {
  std::string file;
  std::map<std::string, std::pair<std::string, long>> event_of;  // signature -> event name, line
};
Pairing read_pairing(const std::string& path);

// ngspice's wrdata output with wr_singlescale and wr_vecnames: a header "time v(a) v(b) ..." and rows.
struct Waves {
  std::vector<double> time_ps;
  std::map<std::string, std::vector<double>> volts;  // node -> values
  const std::vector<double>& node(const std::string& name) const;  // RunError if absent
};
Waves read_waves(const std::string& text, const std::string& file);

// The first time in [from_ps, to_ps) at which v crosses level in the direction given, by linear
// interpolation between the points around it.
std::optional<double> first_crossing(const std::vector<double>& time_ps, const std::vector<double>& v, double level, bool rise,
                                     double from_ps, double to_ps);

// The measuring levels in volts, from the library's thresholds: input pins and ports, and cell outputs.
struct EdgeLevels {
  double input_rise_v = 0, input_fall_v = 0, output_rise_v = 0, output_fall_v = 0;
};
EdgeLevels edge_levels(const chr::Thresholds& thresholds);

// One pin's arrival after its path's launch, from OpenSTA and from ngspice.
struct PinArrival {
  std::string path, pin;
  bool rise = true;
  double sta_ps = 0, spice_ps = 0, error_pct = 0;
};

struct Comparison {
  std::vector<PinArrival> arrivals;
  std::vector<std::string> missing;   // a pin whose edge ngspice did not make in its event's window
  std::vector<std::string> unpaired;  // a path the pairing lacks, or a pairing row OpenSTA did not list
  int paths = 0;
};

// Pairs each path with its event and measures every pin after the launching port from the stimulus: ngspice's
// arrival is the pin's crossing after the launching port's source (the driving cell's input), both within the
// event's window; OpenSTA's is the pin's arrival after the path's start plus the path's drive_ps. node maps
// each pin (INST:PIN or a port) to its waveform and source each input port to its source's; outputs names the
// cell output pins, which are measured at the output thresholds.
Comparison compare_paths(const std::vector<StaPath>& paths, const Pairing& pairing, const Stimulus& stimulus, const Waves& waves,
                         const std::map<std::string, std::string>& node, const std::map<std::string, std::string>& source,
                         const std::vector<std::string>& outputs, const EdgeLevels& levels);

// The gate over one or more comparisons: every pin within limit_pct of ngspice. The worst pin is the one with
// the largest |error|; an arrival that ngspice does not measure above zero is a miss.
struct Gate {
  int paths = 0, pins = 0;
  double worst_pct = 0;  // signed error of the worst pin
  std::optional<PinArrival> worst;
  std::vector<std::string> misses;
};
Gate judge(const std::vector<PinArrival>& arrivals, int paths, double limit_pct);

}  // namespace tla::paths
