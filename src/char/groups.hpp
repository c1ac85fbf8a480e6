#pragma once
// Liberty groups of a catalogue cell
#include "char/catalogue.hpp"
#include "char/kit.hpp"
#include "liberty/writer.hpp"

namespace tla::chr {

// The cell's pg_pins, its ff, latch or clock-gating groups and its pins, with no area, capacitance or timing
// yet. A clock gate's internal latch is written as a statetable over its inputs and an internal pin for its state.
liberty::Cell liberty_cell(const Cell& cell);

// A library with no cell yet: the shipped header's attributes, units, voltage map and operating point.
liberty::Library header_library(const ShippedHeader& header);

}  // namespace tla::chr
