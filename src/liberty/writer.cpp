// Liberty libraries
#include "liberty/writer.hpp"

#include <cstdio>
#include <set>
#include <sstream>

#include "util/error.hpp"

namespace tla::liberty {

std::string number(double v) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.6g", v);
  return buf;
}

namespace {

const std::set<std::string> kQuoted = {"time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"};

std::string list(const std::vector<double>& v) {
  std::string s;
  for (double x : v) s += (s.empty() ? "" : ", ") + number(x);
  return s;
}

std::string template_name(const Table& t) {
  return "delay_template_" + std::to_string(t.index_1.size()) + "x" + std::to_string(t.index_2.size());
}

void table(std::ostringstream& o, const std::string& group, const Table& t) {
  t.check(group);
  o << "        " << group << " (" << template_name(t) << ") {\n"
    << "          index_1 (\"" << list(t.index_1) << "\");\n"
    << "          index_2 (\"" << list(t.index_2) << "\");\n"
    << "          values ( \\\n";
  for (size_t i = 0; i < t.values.size(); ++i)
    o << "            \"" << list(t.values[i]) << "\"" << (i + 1 < t.values.size() ? ", \\\n" : " \\\n");
  o << "          );\n        }\n";
}

}  // namespace

std::string write_library(const Library& lib) {
  // Write header and conditions
  std::ostringstream o;
  o << "/* " << lib.comment << " */\n";
  o << "library (" << lib.name << ") {\n";
  o << "  delay_model : table_lookup;\n";
  o << "  capacitive_load_unit (" << lib.capacitive_load_unit << ");\n";
  for (const auto& [name, value] : lib.attributes)
    o << "  " << name << " : " << (kQuoted.count(name) ? "\"" + value + "\"" : value) << ";\n";
  for (const auto& [name, value] : lib.voltage_map) o << "  voltage_map (" << name << ", " << value << ");\n";
  const std::string conditions = "PVT_" + number(lib.voltage) + "V_" + number(lib.temperature) + "C";
  std::string condition_name = conditions;
  for (auto& c : condition_name)
    if (c == '.') c = 'P';
  o << "  operating_conditions (" << condition_name << ") {\n"
    << "    process : " << number(lib.process) << ";\n"
    << "    temperature : " << number(lib.temperature) << ";\n"
    << "    voltage : " << number(lib.voltage) << ";\n  }\n"
    << "  default_operating_conditions : " << condition_name << ";\n";

  // Write each table template
  std::set<std::string> done;
  for (const auto& cell : lib.cells)
    for (const auto& pin : cell.pins)
      for (const auto& timing : pin.timings)
        for (const Table* t : {&timing.cell_rise, &timing.cell_fall, &timing.rise_transition, &timing.fall_transition}) {
          if (!done.insert(template_name(*t)).second) continue;
          o << "  lu_table_template (" << template_name(*t) << ") {\n"
            << "    variable_1 : input_net_transition;\n"
            << "    variable_2 : total_output_net_capacitance;\n"
            << "    index_1 (\"" << list(t->index_1) << "\");\n"
            << "    index_2 (\"" << list(t->index_2) << "\");\n  }\n";
        }

  // Write each cell
  for (const auto& cell : lib.cells) {
    o << "  cell (" << cell.name << ") {\n";
    o << "    area : " << number(cell.area) << ";\n";
    if (!cell.clock_gating_integrated_cell.empty())
      o << "    clock_gating_integrated_cell : " << cell.clock_gating_integrated_cell << ";\n";
    for (const auto& [name, type] : cell.pg_pins)
      o << "    pg_pin (" << name << ") {\n      pg_type : " << type << ";\n      voltage_name : \"" << name << "\";\n    }\n";
    if (!cell.storage_group.empty()) {
      o << "    " << cell.storage_group << " {\n";
      for (const auto& [name, value] : cell.storage_attributes) o << "      " << name << " : \"" << value << "\";\n";
      o << "    }\n";
    }
    if (!cell.statetable_rows.empty()) {
      std::string inputs;
      for (const auto& input : cell.statetable_inputs) inputs += (inputs.empty() ? "" : " ") + input;
      o << "    statetable (\"" << inputs << "\", \"" << cell.statetable_state << "\") {\n      table : \"";
      for (size_t i = 0; i < cell.statetable_rows.size(); ++i)
        o << (i ? ", \\\n               " : "") << cell.statetable_rows[i];
      o << "\";\n    }\n";
    }
    for (const auto& pin : cell.pins) {
      o << "    pin (" << pin.name << ") {\n";
      o << "      direction : " << pin.direction << ";\n";
      if (pin.direction == "internal") {
        o << "      internal_node : \"" << pin.internal_node << "\";\n    }\n";
        continue;
      }
      if (pin.clock) o << "      clock : true;\n";
      for (const auto& [name, value] : pin.flags) o << "      " << name << " : " << value << ";\n";
      if (!pin.function.empty()) o << "      function : \"" << pin.function << "\";\n";
      if (!pin.state_function.empty()) o << "      state_function : \"" << pin.state_function << "\";\n";
      o << "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n";
      if (pin.capacitance >= 0) o << "      capacitance : " << number(pin.capacitance) << ";\n";
      if (pin.rise_capacitance >= 0) o << "      rise_capacitance : " << number(pin.rise_capacitance) << ";\n";
      if (pin.fall_capacitance >= 0) o << "      fall_capacitance : " << number(pin.fall_capacitance) << ";\n";
      if (pin.max_capacitance >= 0) o << "      max_capacitance : " << number(pin.max_capacitance) << ";\n";
      for (const auto& t : pin.timings) {
        o << "      timing () {\n"
          << "        related_pin : \"" << t.related_pin << "\";\n"
          << "        timing_sense : " << t.timing_sense << ";\n"
          << "        timing_type : " << t.timing_type << ";\n";
        if (!t.when.empty()) o << "        when : \"" << t.when << "\";\n";
        table(o, "cell_rise", t.cell_rise);
        table(o, "rise_transition", t.rise_transition);
        table(o, "cell_fall", t.cell_fall);
        table(o, "fall_transition", t.fall_transition);
        o << "      }\n";
      }
      o << "    }\n";
    }
    o << "  }\n";
  }
  o << "}\n";
  return o.str();
}

}  // namespace tla::liberty
