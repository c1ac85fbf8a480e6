#pragma once
// Liberty reader for the libraries that tla liberty writes
#include <string>

#include "liberty/writer.hpp"

namespace tla::liberty {

// Reads the library group, its cells, their pins (direction, function, capacitances, max_capacitance) and each
// timing group's related_pin, timing_type, timing_sense, when and the cell_rise, cell_fall, rise_transition and
// fall_transition tables; other groups and attributes are passed over. A table takes index_1 and index_2 from its
// lu_table_template where it has none of its own. A garbled statement, an unbalanced brace, a number that does not
// parse, a table of the wrong shape and a time or capacitance unit other than 1ps and 1,ff are refused with file
// and line.
Library read_library(const std::string& text, const std::string& file);
Library read_library_file(const std::string& path);

// The timing group of pin that names related_pin; an InputError if there is none (at the line of the pin, the
// cell or the library, whichever was found) or two (at the second), naming the library's file.
const Timing& find_timing(const Library& library, const std::string& cell, const std::string& pin, const std::string& related_pin);

}  // namespace tla::liberty
