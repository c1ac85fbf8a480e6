// Delay tables of the arcs
#include "char/delay.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "util/csv.hpp"
#include "util/error.hpp"

namespace tla::chr {

namespace {

const std::vector<std::string> kMeasurementColumns = {"arc", "side_state", "slew_ps", "load_ff", "event", "edge", "delay_ps", "transition_ps"};

bool same(double a, double b) { return std::abs(a - b) <= 1e-9 * std::max(std::abs(a), std::abs(b)); }

std::string at(double slew, double load) {
  std::ostringstream o;
  o << "slew " << slew << " ps, load " << load << " fF";
  return o.str();
}

// Take one point's slowest value
double slowest_at(const std::vector<Measurement>& rows, const std::string& arc, const std::vector<std::string>& side_states,
                  double slew, double load, const std::string& edge, bool transition) {
  std::map<std::string, double> by_state;
  for (const auto& r : rows) {
    if (r.arc != arc || !same(r.slew_ps, slew) || !same(r.load_ff, load) || table_edge(r.arc, r.edge) != edge) continue;
    if (by_state.count(r.side_state)) throw InputError(arc, 0, "two measurements of side state " + r.side_state + " at " + at(slew, load));
    by_state[r.side_state] = transition ? r.transition_ps : r.delay_ps;
  }
  for (const auto& s : side_states)
    if (!by_state.count(s)) throw InputError(arc, 0, "no " + edge + " measurement of side state " + s + " at " + at(slew, load));
  return slowest(by_state).value;
}

}  // namespace

double BetweenMiss::error_pct() const { return std::abs(table_ps - measured_ps) / measured_ps * 100; }

void write_measurements(const std::string& path, const std::vector<Measurement>& rows) {
  std::vector<std::vector<std::string>> text;
  for (const auto& r : rows)
    text.push_back({r.arc, r.side_state, format_number(r.slew_ps), format_number(r.load_ff), std::to_string(r.event), r.edge,
                    format_number(r.delay_ps), format_number(r.transition_ps)});
  write_result_csv(path, kMeasurementColumns, text);
}

std::vector<Measurement> read_measurements(const std::string& path, std::vector<long>* lines) {
  const CsvTable t = read_result_csv(path);
  std::vector<Measurement> out;
  for (size_t i = 0; i < t.rows.size(); ++i) {
    Measurement m;
    m.arc = t.cell(i, "arc");
    m.side_state = t.cell(i, "side_state");
    m.slew_ps = t.number(i, "slew_ps");
    m.load_ff = t.number(i, "load_ff");
    m.event = static_cast<int>(t.number(i, "event"));
    m.edge = t.cell(i, "edge");
    m.delay_ps = t.number(i, "delay_ps");
    m.transition_ps = t.number(i, "transition_ps");
    if (m.edge != "rise" && m.edge != "fall") throw InputError(path, t.lines[i], "edge must be rise or fall");
    if (!(m.delay_ps > 0) || !(m.transition_ps > 0)) throw InputError(path, t.lines[i], "delay or transition not positive");
    out.push_back(m);
    if (lines) lines->push_back(t.lines[i]);
  }
  if (out.empty()) throw InputError(path, 0, "no measurement");
  return out;
}

void write_pin_caps(const std::string& path, const std::vector<PinCap>& rows) {
  std::vector<std::vector<std::string>> text;
  for (const auto& r : rows) text.push_back({r.pin, format_number(r.rise_ff), format_number(r.fall_ff)});
  write_result_csv(path, {"pin", "rise_ff", "fall_ff"}, text);
}

std::vector<PinCap> read_pin_caps(const std::string& path) {
  const CsvTable t = read_result_csv(path);
  std::vector<PinCap> out;
  for (size_t i = 0; i < t.rows.size(); ++i) {
    PinCap c{t.cell(i, "pin"), t.number(i, "rise_ff"), t.number(i, "fall_ff")};
    if (!(c.rise_ff > 0) || !(c.fall_ff > 0)) throw InputError(path, t.lines[i], "a capacitance that is not positive");
    out.push_back(c);
  }
  return out;
}

void write_grid(const std::string& path, const GridAxes& axes) {
  std::vector<std::vector<std::string>> rows;
  for (const auto& [arc, ax] : axes) {
    for (double v : ax.first) rows.push_back({arc, "index_1", format_number(v)});
    for (double v : ax.second) rows.push_back({arc, "index_2", format_number(v)});
  }
  write_result_csv(path, {"arc", "axis", "value"}, rows);
}

GridAxes read_grid(const std::string& path) {
  const CsvTable t = read_result_csv(path);
  GridAxes out;
  std::map<std::string, long> first_line;
  for (size_t i = 0; i < t.rows.size(); ++i) {
    const std::string& arc = t.cell(i, "arc");
    const std::string& axis = t.cell(i, "axis");
    if (axis != "index_1" && axis != "index_2") throw InputError(path, t.lines[i], "axis '" + axis + "' is neither index_1 nor index_2");
    auto& values = axis == "index_1" ? out[arc].first : out[arc].second;
    const double v = t.number(i, "value");
    if (!(v > 0)) throw InputError(path, t.lines[i], arc + " " + axis + ": a value that is not positive");
    if (!values.empty() && !(v > values.back()))
      throw InputError(path, t.lines[i], arc + " " + axis + ": " + format_number(v) + " does not rise from " + format_number(values.back()));
    values.push_back(v);
    first_line.emplace(arc, t.lines[i]);
  }
  for (const auto& [arc, ax] : out)
    if (ax.first.size() < 2 || ax.second.size() < 2)
      throw InputError(path, first_line.at(arc), arc + ": an axis of fewer than two points");
  return out;
}

void check_on_grid(const std::vector<Measurement>& rows, const std::vector<long>& lines, const std::string& path,
                   const std::string& arc, const std::vector<double>& index_1, const std::vector<double>& index_2) {
  const auto on = [](double v, const std::vector<double>& axis) {
    for (const auto& points : {axis, midpoints(axis)})
      for (double x : points)
        if (same(v, x)) return true;
    return false;
  };
  for (size_t i = 0; i < rows.size(); ++i) {
    const auto& r = rows[i];
    if (r.arc != arc) continue;
    const long line = i < lines.size() ? lines[i] : 0;
    if (!on(r.slew_ps, index_1)) throw InputError(path, line, arc + ": slew " + format_number(r.slew_ps) + " ps lies off the grid's index_1");
    if (!on(r.load_ff, index_2)) throw InputError(path, line, arc + ": load " + format_number(r.load_ff) + " fF lies off the grid's index_2");
  }
}

Slowest slowest(const std::map<std::string, double>& by_side_state) {
  if (by_side_state.empty()) throw InputError("side states", 0, "no value to take the slowest of");
  Slowest s;
  bool first = true;
  for (const auto& [state, value] : by_side_state) {
    if (first || value > s.value) s = {value, state};
    first = false;
  }
  return s;
}

ArcTables arc_tables(const std::vector<Measurement>& rows, const std::string& arc, const std::vector<std::string>& side_states,
                     const std::vector<double>& index_1, const std::vector<double>& index_2) {
  ArcTables t;
  for (auto* table : {&t.cell_rise, &t.cell_fall, &t.rise_transition, &t.fall_transition}) {
    table->index_1 = index_1;
    table->index_2 = index_2;
    table->values.assign(index_1.size(), std::vector<double>(index_2.size(), 0));
  }

  // Fill each point
  for (size_t i = 0; i < index_1.size(); ++i)
    for (size_t j = 0; j < index_2.size(); ++j) {
      t.cell_rise.values[i][j] = slowest_at(rows, arc, side_states, index_1[i], index_2[j], "rise", false);
      t.cell_fall.values[i][j] = slowest_at(rows, arc, side_states, index_1[i], index_2[j], "fall", false);
      t.rise_transition.values[i][j] = slowest_at(rows, arc, side_states, index_1[i], index_2[j], "rise", true);
      t.fall_transition.values[i][j] = slowest_at(rows, arc, side_states, index_1[i], index_2[j], "fall", true);
    }
  return t;
}

std::vector<double> midpoints(const std::vector<double>& axis) {
  std::vector<double> out;
  for (size_t i = 1; i < axis.size(); ++i) out.push_back((axis[i - 1] + axis[i]) / 2);
  return out;
}

BetweenCheck check_between(const ArcTables& tables, const std::vector<Measurement>& rows, const std::string& arc,
                           const std::vector<std::string>& side_states, double max_pct, double max_ps) {
  BetweenCheck c;
  const struct {
    const char* name;
    const liberty::Table* table;
    const char* edge;
    bool transition;
  } kinds[] = {{"cell_rise", &tables.cell_rise, "rise", false},
               {"cell_fall", &tables.cell_fall, "fall", false},
               {"rise_transition", &tables.rise_transition, "rise", true},
               {"fall_transition", &tables.fall_transition, "fall", true}};

  // Check every midpoint
  for (double slew : midpoints(tables.cell_rise.index_1))
    for (double load : midpoints(tables.cell_rise.index_2))
      for (const auto& k : kinds) {
        const double measured = slowest_at(rows, arc, side_states, slew, load, k.edge, k.transition);
        const double table = k.table->lookup(slew, load);
        const double error_ps = std::abs(table - measured);
        c.error_max_pct = std::max(c.error_max_pct, error_ps / measured * 100);
        c.error_max_ps = std::max(c.error_max_ps, error_ps);
        if (error_ps > max_ps && error_ps > max_pct / 100 * measured) c.misses.push_back({k.name, slew, load, table, measured});
      }
  return c;
}

PinCap pin_cap_of(const std::string& pin, double charge_rise, double charge_fall, double vdd) {
  // Expect a negative rising charge, because the source delivers it and its own current integrates negative.
  if (!(charge_rise < 0) || !(charge_fall > 0))
    throw RunError("pin " + pin + ": charge of the wrong sign (rise " + format_number(charge_rise) + " C, fall " +
                   format_number(charge_fall) + " C)");
  return {pin, -charge_rise / vdd * 1e15, charge_fall / vdd * 1e15};
}

}  // namespace tla::chr
