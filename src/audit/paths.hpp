#pragma once
// The timed-path gate: OpenSTA's paths against the ngspice edges their launch edges cause
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace tla::audit {

// One pin of a path as OpenSTA reports it: INST/PIN or a port, its edge and its arrival.
struct PathPin {
  std::string pin;
  bool rise = true;
  double arrival_ps = 0;
};

struct StaPath {
  std::string startpoint, endpoint;
  std::vector<PathPin> pins;  // from the launching port to the endpoint
  long line = 0;              // its Startpoint line in the log

  // The pins and edges in order, as "clk^ u1/CLK^ u1/QNv": the key of the pairing.
  std::string signature() const;
};

// OpenSTA's log of sta/paths.tcl: no Warning or Error line, every driver annotated by the SPEF, and the paths
// of `report_checks -unconstrained -format full_clock_expanded -fields {input_pins}` between the markers
// tla_paths and tla_end. A path must start at a port, borrow no time through a latch and carry no required
// part; any line of a path that is not read, and a log cut short, are refused with the log's line.
std::vector<StaPath> read_sta_paths(const std::string& text, const std::string& file);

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

// Pairs each path with its event and measures every pin after the launching port: ngspice's arrival is the
// pin's crossing after the port's, both within the event's window; OpenSTA's is the pin's arrival less the
// port's. node maps each pin (INST:PIN or a port) to its waveform; outputs names the cell output pins, which
// are measured at the output thresholds.
Comparison compare_paths(const std::vector<StaPath>& paths, const Pairing& pairing, const Stimulus& stimulus, const Waves& waves,
                         const std::map<std::string, std::string>& node, const std::vector<std::string>& outputs,
                         const EdgeLevels& levels);

// The gate over one or more comparisons: every pin within limit_pct of ngspice. The worst pin is the one with
// the largest |error|; an arrival that ngspice does not measure above zero is a miss.
struct Gate {
  int paths = 0, pins = 0;
  double worst_pct = 0;  // signed error of the worst pin
  std::optional<PinArrival> worst;
  std::vector<std::string> misses;
};
Gate judge(const std::vector<PinArrival>& arrivals, int paths, double limit_pct);

}  // namespace tla::audit
