// Liberty groups of a catalogue cell
#include "char/groups.hpp"

#include "char/logic.hpp"

namespace tla::chr {

liberty::Cell liberty_cell(const Cell& cell) {
  liberty::Cell lc;
  lc.name = cell.name;
  for (const auto& p : cell.pg_pins) lc.pg_pins.emplace_back(p.name, p.pg_type);

  // Write the storage group
  if (cell.group == "ff") {
    lc.storage_group = "ff (" + cell.state.at(0) + "," + cell.state.at(1) + ")";
    lc.storage_attributes = {{"clocked_on", cell.clocked_on}, {"next_state", cell.next_state}};
  } else if (cell.group == "latch") {
    lc.storage_group = "latch (" + cell.state.at(0) + "," + cell.state.at(1) + ")";
    lc.storage_attributes = {{"enable", cell.enable}, {"data_in", cell.data_in}};
  } else {
    lc.clock_gating_integrated_cell = cell.clock_gating_integrated_cell;
    lc.statetable_inputs = cell.statetable_inputs;
    lc.statetable_state = cell.state.at(0);
    lc.statetable_rows = latch_statetable(cell.statetable_inputs, cell.enable, cell.data_in);
    liberty::Pin internal;
    internal.name = cell.state.at(0);
    internal.direction = "internal";
    internal.internal_node = cell.state.at(0);
    lc.pins.push_back(internal);
  }

  // Write the pins
  for (const auto& p : cell.pins) {
    liberty::Pin lp;
    lp.name = p.name;
    lp.direction = p.direction;
    lp.clock = p.clock;
    lp.function = p.function;
    lp.state_function = p.state_function;
    for (const auto& [flag, on] : p.flags) lp.flags.emplace_back(flag, on ? "true" : "false");
    lc.pins.push_back(lp);
  }
  return lc;
}

liberty::Library header_library(const ShippedHeader& header) {
  liberty::Library lib;
  for (const auto& a : kHeaderAttributes) lib.attributes.emplace_back(a, header.simple.at(a));
  lib.capacitive_load_unit = header.capacitive_load_unit;
  lib.voltage_map = header.voltage_map;
  lib.voltage = header.number("nom_voltage");
  lib.temperature = header.number("nom_temperature");
  lib.process = header.number("nom_process");
  return lib;
}

}  // namespace tla::chr
