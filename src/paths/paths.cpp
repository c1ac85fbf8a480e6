// Timed-path gate
#include "paths/paths.hpp"

#include <algorithm>
#include <cmath>
#include <optional>
#include <regex>
#include <set>
#include <sstream>

#include "util/csv.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

namespace tla::paths {

namespace {

// Allow 2e-4 ps, because OpenSTA prints time and delay each to 1e-4 ps.
constexpr double kPrintedPs = 2e-4;

std::string spef_pin(const std::string& sta_pin) {
  std::string out = sta_pin;
  std::replace(out.begin(), out.end(), '/', ':');
  return out;
}

bool level_word(const std::string& word, bool& level) {
  if (word == "0" || word == "1") {
    level = word == "1";
    return true;
  }
  return false;
}

}  // namespace

std::string StaPath::signature() const {
  std::string out;
  for (const auto& p : pins) out += (out.empty() ? "" : " ") + p.pin + (p.rise ? "^" : "v");
  return out;
}

std::vector<StaPath> read_sta_paths(const std::string& text, const std::string& file, const std::set<std::string>& unwired) {
  enum class Part { kBefore, kHead, kColumns, kArrival, kAfter, kEnded };
  static const std::regex start(R"(^Startpoint: (\S+) \((.*)\)\s*$)"), end(R"(^Endpoint: (\S+) \((.*)\)\s*$)"),
      columns(R"(^\s*Delay\s+Time\s+Description\s*$)"), dashes(R"(^-+\s*$)"),
      pin(R"(^\s*(-?[0-9]+\.[0-9]+)\s+(-?[0-9]+\.[0-9]+)\s+([\^v])\s+(\S+)\s+\(([^)]*)\)\s*$)"),
      external(R"(^\s*(-?[0-9]+\.[0-9]+)\s+(-?[0-9]+\.[0-9]+)\s+[\^v]\s+input external delay\s*$)"),
      clock(R"(^\s*(-?[0-9]+\.[0-9]+)\s+(-?[0-9]+\.[0-9]+)\s+clock (\S+ \((rise|fall) edge\)|source latency|network delay \((propagated|ideal)\))\s*$)"),
      arrival(R"(^\s*(-?[0-9]+\.[0-9]+)\s+data arrival time\s*$)"),
      annotation(R"(^Found (\d+) (partially )?unannotated drivers\.\s*$)");
  std::vector<StaPath> out;
  std::optional<double> before_port;
  Part part = Part::kBefore;
  bool listing = false;
  int annotation_lines = 0;
  long unannotated_left = 0;
  std::set<std::string> unannotated;
  std::istringstream in(text);
  std::string line;
  long n = 0;
  std::smatch m;
  const auto finish = [&]() {
    if (out.empty()) return;
    if (part != Part::kAfter) throw InputError(file, out.back().line, "path from " + out.back().startpoint + " has no whole arrival part");
  };
  while (std::getline(in, line)) {
    ++n;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.rfind("Warning", 0) == 0 || line.rfind("Error", 0) == 0) throw InputError(file, n, "OpenSTA: " + line);

    // Read annotation and markers
    if (!listing) {
      if (unannotated_left > 0) {
        // Take each unannotated driver, which only an unwired input port may be
        const auto name = words_of(line);
        if (name.size() != 1) throw InputError(file, n, "expected the name of an unannotated driver, found '" + line + "'");
        if (!unwired.count(name[0])) throw InputError(file, n, "OpenSTA left the driver " + name[0] + " unannotated by the SPEF");
        unannotated.insert(name[0]);
        --unannotated_left;
      } else if (std::regex_match(line, m, annotation)) {
        if (m[1].length() > 6) throw InputError(file, n, "a count past reason in '" + line + "'");
        const long count = std::stol(m[1]);
        if (m[2].matched && count != 0) throw InputError(file, n, "OpenSTA left drivers partly unannotated by the SPEF: " + line);
        if (!m[2].matched) unannotated_left = count;
        ++annotation_lines;
      } else if (line == "tla_paths") {
        if (annotation_lines != 2) throw InputError(file, n, "no whole parasitic annotation report before the paths");
        if (unannotated != unwired) throw InputError(file, n, "OpenSTA's unannotated drivers are not exactly the unwired input ports");
        listing = true;
      } else if (line == "tla_end") {
        throw InputError(file, n, "tla_end before tla_paths");
      }
      continue;
    }
    if (line == "tla_end") {
      if (part != Part::kBefore) finish();
      part = Part::kEnded;
      break;
    }

    // Open a path or header
    if (std::regex_match(line, m, start)) {
      if (part != Part::kBefore) finish();
      StaPath p;
      p.startpoint = m[1];
      p.line = n;
      out.push_back(p);
      before_port.reset();
      part = Part::kHead;
      continue;
    }
    if (part == Part::kBefore) {
      if (line.empty() || line == "No paths found.") continue;
      throw InputError(file, n, "a line outside any path: '" + line + "'");
    }
    if (part == Part::kHead) {
      if (std::regex_match(line, m, end)) out.back().endpoint = m[1];
      else if (line.rfind("Path Group: ", 0) == 0 || line.empty()) continue;
      else if (line.rfind("Path Type: ", 0) == 0) {
        if (line != "Path Type: max") throw InputError(file, n, "only max paths are read: '" + line + "'");
      } else if (std::regex_match(line, columns)) {
        part = Part::kColumns;
      } else {
        throw InputError(file, n, "a line of the path's header that is not read: '" + line + "'");
      }
      continue;
    }
    if (part == Part::kColumns) {
      if (!std::regex_match(line, dashes)) throw InputError(file, n, "expected the dashes under the columns");
      part = Part::kArrival;
      continue;
    }

    // Read the arrival part's pins
    if (part == Part::kArrival) {
      StaPath& p = out.back();
      if (std::regex_match(line, m, pin)) {
        PathPin q;
        q.pin = m[4];
        q.rise = m[3] == "^";
        double delay = 0, time = 0;
        if (!parse_number(m[1], delay) || !parse_number(m[2], time)) throw InputError(file, n, "garbled delay or arrival in '" + line + "'");

        // Take the port's start
        if (p.pins.empty()) {
          if (m[5] != "in") throw InputError(file, n, "path from " + p.startpoint + " does not start at an input port");
          p.start_ps = time - delay;
          if (before_port && std::abs(*before_port - p.start_ps) > kPrintedPs) {
            std::ostringstream why;
            why << "the port " << q.pin << " starts at " << p.start_ps << " ps (time less delay), not at " << *before_port
                << " ps as the line above it gives";
            throw InputError(file, n, why.str());
          }
        }
        q.arrival_ps = time - p.start_ps;
        p.pins.push_back(q);
      } else if (std::regex_match(line, m, external) || std::regex_match(line, m, clock)) {
        if (!p.pins.empty()) throw InputError(file, n, "a clock or external delay line after the port: '" + line + "'");
        double time = 0;
        if (!parse_number(m[2], time)) throw InputError(file, n, "garbled time in '" + line + "'");
        before_port = time;
        continue;
      } else if (std::regex_match(line, arrival)) {
        if (p.pins.size() < 2) throw InputError(file, n, "path from " + p.startpoint + " has fewer than two pins");
        if (p.endpoint.empty()) throw InputError(file, p.line, "path from " + p.startpoint + " names no endpoint");
        part = Part::kAfter;
      } else if (line.find("time given to startpoint") != std::string::npos) {
        throw InputError(file, n, "path from " + p.startpoint + " borrows time through a latch, which the pairing does not cover");
      } else {
        throw InputError(file, n, "a line of the arrival part that is not read: '" + line + "'");
      }
      continue;
    }

    // Pass the closing lines
    if (line.empty() || std::regex_match(line, dashes) || line == "(Path is unconstrained)") continue;
    throw InputError(file, n, "a required part or other line after the arrival is not read: '" + line + "'");
  }
  if (!listing) throw InputError(file, n, "no tla_paths marker: the report is missing");
  if (part != Part::kEnded) throw InputError(file, n, "the log ends before tla_end");
  return out;
}

const Event& Stimulus::event(const std::string& name) const {
  for (const auto& e : events)
    if (e.name == name) return e;
  throw InputError("stimulus", 0, "no event named " + name);
}

double Stimulus::window_end_ps(const Event& e) const {
  for (const auto& other : events)
    if (other.time_ps > e.time_ps) return other.time_ps;
  return end_ps;
}

double Stimulus::window_end_ps(const Event& e, const std::set<std::string>& ports) const {
  for (const auto& other : events) {
    if (!(other.time_ps > e.time_ps)) continue;
    for (const auto& p : other.ports)
      if (ports.count(p)) return other.time_ps;
  }
  return end_ps;
}

Stimulus read_stimulus(const std::string& events_path, const std::string& state_path, double settle_ps) {
  Stimulus s;
  // Read the start levels
  const CsvTable state = read_csv(state_path);
  for (size_t i = 0; i < state.rows.size(); ++i) {
    bool level = false;
    const std::string& kind = state.cell(i, "kind");
    const std::string& name = state.cell(i, "name");
    if (!level_word(state.cell(i, "level"), level)) throw InputError(state_path, state.lines[i], "level must be 0 or 1");
    if (kind != "port" && kind != "instance") throw InputError(state_path, state.lines[i], "kind must be port or instance");
    auto& into = kind == "port" ? s.port_level : s.state;
    if (!into.emplace(name, level).second) throw InputError(state_path, state.lines[i], kind + " " + name + " is listed twice");
  }

  // Read the events
  const CsvTable t = read_csv(events_path);
  std::set<std::string> names;
  for (size_t i = 0; i < t.rows.size(); ++i) {
    Event e;
    e.name = t.cell(i, "event");
    e.line = t.lines[i];
    e.time_ps = t.number(i, "time_ps");
    const std::string& edge = t.cell(i, "edge");
    if (edge != "rise" && edge != "fall") throw InputError(events_path, e.line, "edge must be rise or fall, not '" + edge + "'");
    e.rise = edge == "rise";
    e.ports = words_of(t.cell(i, "ports"));
    if (e.ports.empty()) throw InputError(events_path, e.line, "event " + e.name + " moves no port");
    if (!names.insert(e.name).second) throw InputError(events_path, e.line, "event " + e.name + " is named twice");
    if (!(e.time_ps > 0)) throw InputError(events_path, e.line, "event " + e.name + " is not after the start");
    s.events.push_back(e);
  }
  if (s.events.empty()) throw InputError(events_path, 0, "no event");
  std::stable_sort(s.events.begin(), s.events.end(), [](const Event& a, const Event& b) { return a.time_ps < b.time_ps; });

  // Check ports' edges against levels
  std::map<std::string, bool> level;
  for (size_t i = 0; i < s.events.size(); ++i) {
    const Event& e = s.events[i];
    if (i > 0 && e.time_ps == s.events[i - 1].time_ps)
      throw InputError(events_path, e.line, "events " + s.events[i - 1].name + " and " + e.name + " fall at one time");
    for (const auto& p : e.ports) {
      if (!level.count(p)) {
        const auto it = s.port_level.find(p);
        if (it == s.port_level.end()) throw InputError(state_path, 0, "port " + p + " that event " + e.name + " moves has no start level");
        level[p] = it->second;
      }
      if (level[p] == e.rise) throw InputError(events_path, e.line, "event " + e.name + " moves " + p + " to the level it holds");
      level[p] = e.rise;
    }
  }
  s.end_ps = s.events.back().time_ps + settle_ps;
  return s;
}

std::vector<Drive> read_drives(const std::string& path) {
  const CsvTable t = read_csv(path);
  std::vector<Drive> out;
  std::set<std::string> ports;
  for (size_t i = 0; i < t.rows.size(); ++i) {
    Drive d;
    d.file = path;
    d.line = t.lines[i];
    d.port = t.cell(i, "port");
    d.cell = t.cell(i, "cell");
    d.from_pin = t.cell(i, "from_pin");
    d.to_pin = t.cell(i, "to_pin");
    if (d.port.empty() || d.cell.empty() || d.from_pin.empty() || d.to_pin.empty())
      throw InputError(path, d.line, "a row without its port, cell, from_pin or to_pin");
    if (!ports.insert(d.port).second) throw InputError(path, d.line, "port " + d.port + " is driven twice");

    // Read the ties as PIN=LEVEL
    for (const auto& word : words_of(t.cell(i, "ties"))) {
      const auto equals = word.find('=');
      bool level = false;
      if (equals == std::string::npos || equals == 0 || !level_word(word.substr(equals + 1), level))
        throw InputError(path, d.line, "a tie must read PIN=0 or PIN=1, not '" + word + "'");
      if (!d.ties.emplace(word.substr(0, equals), level).second) throw InputError(path, d.line, "pin " + word.substr(0, equals) + " is tied twice");
    }
    out.push_back(d);
  }
  if (out.empty()) throw InputError(path, 0, "no port is driven");
  return out;
}

std::string drives_verilog(const std::vector<Drive>& drives) {
  std::ostringstream o;
  o << "// drives.v: written by tla paths run, one unloaded instance of each driving cell\nmodule tla_drives (";
  for (size_t i = 0; i < drives.size(); ++i) o << (i ? ", " : "") << drives[i].port;
  o << ");\n";
  for (const auto& d : drives) o << "  input " << d.port << ";\n";
  for (const auto& d : drives) {
    o << "  " << d.cell << " drive_" << d.port << " (." << d.from_pin << "(" << d.port << ")";
    for (const auto& [pin, level] : d.ties) o << ", ." << pin << "(1'b" << (level ? "1" : "0") << ")";
    o << ", ." << d.to_pin << "());\n";
  }
  o << "endmodule\n";
  return o.str();
}

std::map<std::string, ZeroLoad> read_drive_delays(const std::string& text, const std::string& file, const std::vector<Drive>& drives,
                                                  double slew_ps) {
  static const std::regex marker(R"(^tla_drive (\S+)\s*$)"), arc(R"(^(\S+) ([\^v]) -> (\S+) ([\^v])\s*$)"),
      transition(R"(^-+ input_net_transition = (\S+)\s*$)"), load(R"(^\|\s+total_output_net_capacitance = (\S+)\s*$)"),
      delay(R"(^Delay = (\S+)\s*$)");
  std::map<std::string, const Drive*> by_port;
  for (const auto& d : drives) by_port[d.port] = &d;
  std::map<std::string, std::map<bool, double>> found;
  const Drive* drive = nullptr;
  std::optional<bool> rise;
  bool slew_read = false, load_read = false, ended = false;
  std::istringstream in(text);
  std::string line;
  long n = 0;
  std::smatch m;
  const auto number = [&](const std::string& word) {
    double v = 0;
    if (!parse_number(word, v)) throw InputError(file, n, "garbled value '" + word + "'");
    return v;
  };
  while (std::getline(in, line)) {
    ++n;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.rfind("Warning", 0) == 0 || line.rfind("Error", 0) == 0) throw InputError(file, n, "OpenSTA: " + line);
    if (line == "tla_end") {
      if (rise) throw InputError(file, n, "an arc without its delay");
      ended = true;
      break;
    }
    if (std::regex_match(line, m, marker)) {
      if (rise) throw InputError(file, n, "an arc without its delay");
      const auto it = by_port.find(m[1]);
      if (it == by_port.end()) throw InputError(file, n, "port " + m[1].str() + " has no driving cell");
      if (found.count(m[1])) throw InputError(file, n, "port " + m[1].str() + " is reported twice");
      drive = it->second;
      found[drive->port];
      continue;
    }
    if (!drive) continue;

    // Read one arc
    if (std::regex_match(line, m, arc)) {
      if (rise) throw InputError(file, n, "an arc without its delay");
      if (m[1] != drive->from_pin || m[3] != drive->to_pin || m[2] != m[4])
        throw InputError(file, n, "arc '" + line + "' is not " + drive->from_pin + " to " + drive->to_pin + " of the same direction");
      rise = m[4] == "^";
      if (found[drive->port].count(*rise)) throw InputError(file, n, "arc '" + line + "' is reported twice");
      slew_read = load_read = false;
    } else if (rise && !slew_read && std::regex_match(line, m, transition)) {
      if (std::abs(number(m[1]) - slew_ps) > 1e-4) throw InputError(file, n, "input transition " + m[1].str() + " ps, not the run's slew");
      slew_read = true;
    } else if (rise && slew_read && !load_read && std::regex_match(line, m, load)) {
      if (number(m[1]) != 0) throw InputError(file, n, "the driving cell is loaded with " + m[1].str() + " fF, not zero");
      load_read = true;
    } else if (rise && std::regex_match(line, m, delay)) {
      if (!slew_read || !load_read) throw InputError(file, n, "a delay before its input transition and load");
      found[drive->port][*rise] = number(m[1]);
      rise.reset();
    }
  }
  if (!ended) throw InputError(file, n, "the log ends before tla_end");

  // Require both delays a drive
  std::map<std::string, ZeroLoad> out;
  for (const auto& d : drives) {
    const auto it = found.find(d.port);
    if (it == found.end() || it->second.size() != 2) throw InputError(file, n, "no rise and fall delay of the driving cell of " + d.port);
    out[d.port] = {it->second.at(true), it->second.at(false)};
  }
  return out;
}

void add_drive_delays(std::vector<StaPath>& paths, const std::map<std::string, ZeroLoad>& delays) {
  for (auto& p : paths) {
    const PathPin& port = p.pins.front();
    const auto it = delays.find(port.pin);
    if (it == delays.end()) throw InputError("drive delays", 0, "port " + port.pin + " has no zero-load delay of its driving cell");
    p.drive_ps = port.rise ? it->second.rise_ps : it->second.fall_ps;
  }
}

Pairing read_pairing(const std::string& path) {
  const CsvTable t = read_csv(path);
  Pairing p;
  p.file = path;
  for (size_t i = 0; i < t.rows.size(); ++i) {
    const std::string& path_key = t.cell(i, "path");
    const std::string& event = t.cell(i, "event");
    if (path_key.empty() || event.empty()) throw InputError(path, t.lines[i], "a row without its path or event");
    if (!p.event_of.emplace(path_key, std::make_pair(event, t.lines[i])).second)
      throw InputError(path, t.lines[i], "path '" + path_key + "' is paired twice");
  }
  if (p.event_of.empty()) throw InputError(path, 0, "no path is paired");
  return p;
}

const std::vector<double>& Waves::node(const std::string& name) const {
  const auto it = volts.find(name);
  if (it == volts.end()) throw RunError("no waveform of node " + name + " in ngspice's output");
  return it->second;
}

Waves read_waves(const std::string& text, const std::string& file) {
  Waves w;
  std::istringstream in(text);
  std::string line;
  long n = 0;
  std::vector<std::string> names;
  std::vector<std::vector<double>*> columns;
  while (std::getline(in, line)) {
    ++n;
    const auto word = words_of(line);
    if (word.empty()) continue;
    // Read header and rows
    if (names.empty()) {
      if (word[0] != "time" || word.size() < 2) throw InputError(file, n, "expected the header 'time v(...)'");
      for (size_t k = 1; k < word.size(); ++k) {
        std::string node = word[k];
        if (node.size() < 4 || node.compare(0, 2, "v(") != 0 || node.back() != ')') throw InputError(file, n, "garbled vector name " + node);
        node = node.substr(2, node.size() - 3);
        if (w.volts.count(node)) throw InputError(file, n, "node " + node + " written twice");
        names.push_back(node);
      }
      for (const auto& node : names) columns.push_back(&w.volts[node]);
      continue;
    }
    if (word.size() != names.size() + 1) throw InputError(file, n, "a row of " + std::to_string(word.size()) + " values");
    double t = 0;
    if (!parse_number(word[0], t)) throw InputError(file, n, "garbled time '" + word[0] + "'");
    t *= 1e12;
    if (!w.time_ps.empty() && !(t > w.time_ps.back())) throw InputError(file, n, "time does not increase");
    w.time_ps.push_back(t);
    for (size_t k = 0; k < names.size(); ++k) {
      double v = 0;
      if (!parse_number(word[k + 1], v)) throw InputError(file, n, "garbled value '" + word[k + 1] + "'");
      columns[k]->push_back(v);
    }
  }
  if (names.empty() || w.time_ps.size() < 2) throw InputError(file, n, "no waveform in the file");
  return w;
}

std::optional<double> first_crossing(const std::vector<double>& time_ps, const std::vector<double>& v, double level, bool rise,
                                     double from_ps, double to_ps) {
  for (size_t i = 1; i < time_ps.size() && i < v.size(); ++i) {
    if (time_ps[i] < from_ps) continue;
    if (time_ps[i - 1] >= to_ps) break;
    const double a = v[i - 1], b = v[i];
    const bool crosses = rise ? (a < level && b >= level) : (a > level && b <= level);
    if (!crosses) continue;
    const double t = time_ps[i - 1] + (level - a) * (time_ps[i] - time_ps[i - 1]) / (b - a);
    if (t < from_ps) continue;
    if (t >= to_ps) return std::nullopt;
    return t;
  }
  return std::nullopt;
}

Comparison compare_paths(const std::vector<StaPath>& paths, const Pairing& pairing, const Stimulus& stimulus, const Waves& waves,
                         const std::map<std::string, std::string>& node, const std::map<std::string, std::string>& source,
                         const std::vector<std::string>& outputs, const EdgeLevels& levels,
                         const std::map<std::string, std::set<std::string>>* fanin) {
  Comparison c;
  std::set<std::string> listed;
  const std::set<std::string> output_pins(outputs.begin(), outputs.end());
  const auto node_of = [&](const std::string& pin) -> const std::string& {
    const auto it = node.find(pin);
    if (it == node.end()) throw InputError(pairing.file, 0, "pin " + pin + " of OpenSTA's path is in no net of the deck");
    return it->second;
  };
  for (const auto& p : paths) {
    const std::string key = p.signature();
    listed.insert(key);
    const auto it = pairing.event_of.find(key);
    if (it == pairing.event_of.end()) {
      c.unpaired.push_back("path " + key + " (log line " + std::to_string(p.line) + ") is not in " + pairing.file);
      continue;
    }
    const auto& [event_name, row] = it->second;
    const Event& e = stimulus.event(event_name);
    const PathPin& launch = p.pins.front();
    if (e.rise != launch.rise || std::find(e.ports.begin(), e.ports.end(), launch.pin) == e.ports.end())
      throw InputError(pairing.file, row, "event " + e.name + " does not move " + launch.pin + (launch.rise ? " up" : " down"));
    ++c.paths;

    // Find the source's edge
    const auto from = source.find(launch.pin);
    if (from == source.end()) throw InputError(pairing.file, row, "port " + launch.pin + " has no source in the deck");
    const double window = stimulus.window_end_ps(e);
    const auto t0 = first_crossing(waves.time_ps, waves.node(from->second), launch.rise ? levels.input_rise_v : levels.input_fall_v,
                                   launch.rise, e.time_ps, window);
    if (!t0) {
      c.missing.push_back("path " + key + ": no edge at the source of its port " + launch.pin + " in event " + e.name);
      continue;
    }

    // Measure each pin
    const auto port_node = node.find(launch.pin);
    bool timed = false;
    for (size_t k = 1; k < p.pins.size(); ++k) {
      const PathPin& q = p.pins[k];
      const std::string pin = spef_pin(q.pin);

      // Pass a pin on the port's own node, which has no wire to it
      if (port_node != node.end() && node_of(pin) == port_node->second) {
        if (std::abs(q.arrival_ps) > kPrintedPs)
          throw InputError(pairing.file, row, "OpenSTA gives " + format_number(q.arrival_ps) + " ps to " + q.pin + " on path " + key +
                                                  ", which lies on the node of its port " + launch.pin);
        continue;
      }
      const bool output = output_pins.count(pin) > 0;
      const double level = output ? (q.rise ? levels.output_rise_v : levels.output_fall_v) : (q.rise ? levels.input_rise_v : levels.input_fall_v);
      double end = window;
      if (fanin) {
        const auto ports = fanin->find(q.pin);
        if (ports == fanin->end() || !ports->second.count(launch.pin))
          throw InputError(pairing.file, row, "pin " + q.pin + " of path " + key + " lies outside the fan-out of its port " + launch.pin);
        end = stimulus.window_end_ps(e, ports->second);
      }
      const auto t = first_crossing(waves.time_ps, waves.node(node_of(pin)), level, q.rise, *t0, end);
      if (!t) {
        std::ostringstream why;
        why << "path " << key << ": no " << (q.rise ? "rising" : "falling") << " edge at " << q.pin << " between " << *t0 << " and "
            << end << " ps (event " << e.name << ")";
        c.missing.push_back(why.str());
        continue;
      }
      PinArrival a;
      a.path = key;
      a.pin = q.pin;
      a.rise = q.rise;
      a.sta_ps = q.arrival_ps + p.drive_ps;
      a.spice_ps = *t - *t0;
      a.error_pct = a.spice_ps > 0 ? (a.sta_ps - a.spice_ps) / a.spice_ps * 100 : std::nan("");
      c.arrivals.push_back(a);
      timed = true;
    }
    if (timed) ++c.timed_paths;
  }
  for (const auto& [key, value] : pairing.event_of)
    if (!listed.count(key))
      c.unpaired.push_back(pairing.file + " line " + std::to_string(value.second) + ": OpenSTA did not list path " + key);
  return c;
}

Gate judge(const std::vector<PinArrival>& arrivals, int paths, double limit_pct) {
  Gate g;
  g.paths = paths;
  g.pins = static_cast<int>(arrivals.size());

  // Keep the worst, report misses
  for (const auto& a : arrivals) {
    std::ostringstream where;
    where << a.pin << (a.rise ? " rise" : " fall") << " on path " << a.path << ": OpenSTA " << a.sta_ps << " ps, ngspice " << a.spice_ps
          << " ps";
    if (!(a.spice_ps > 0) || !std::isfinite(a.error_pct)) {
      g.misses.push_back("miss " + where.str() + " (ngspice's arrival is not above zero)");
      continue;
    }
    if (!g.worst || std::abs(a.error_pct) > std::abs(g.worst_pct)) {
      g.worst = a;
      g.worst_pct = a.error_pct;
    }
    if (std::abs(a.error_pct) > limit_pct) {
      std::ostringstream o;
      o << "miss " << where.str() << ", " << (a.error_pct > 0 ? "+" : "") << a.error_pct << " %";
      g.misses.push_back(o.str());
    }
  }
  return g;
}

EdgeLevels edge_levels(const chr::Thresholds& th) {
  EdgeLevels levels;
  levels.input_rise_v = th.vdd * th.input_rise_pct / 100;
  levels.input_fall_v = th.vdd * th.input_fall_pct / 100;
  levels.output_rise_v = th.vdd * th.output_rise_pct / 100;
  levels.output_fall_v = th.vdd * th.output_fall_pct / 100;
  return levels;
}

}  // namespace tla::paths
