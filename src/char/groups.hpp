// Liberty groups of a catalogue cell
#pragma once
#include "char/catalogue.hpp"
#include "char/kit.hpp"
#include "liberty/writer.hpp"

namespace tla::chr {

// The cell has no area, capacitance or timing yet. A clock gate's internal latch is written as a statetable over
// its inputs and an internal pin for its state.
liberty::Cell liberty_cell(const Cell& cell);

// Copy the shipped header
liberty::Library header_library(const ShippedHeader& header);

}  // namespace tla::chr
