// Liberty reader
#pragma once
#include <string>

#include "liberty/writer.hpp"

namespace tla::liberty {

// The reader takes the libraries that tla liberty writes: cells, pins and timing groups with their four tables,
// passing over other groups. A unit other than 1ps and 1,ff is refused.
Library read_library(const std::string& text, const std::string& file);
Library read_library_file(const std::string& path);

// Find the one timing group
const Timing& find_timing(const Library& library, const std::string& cell, const std::string& pin, const std::string& related_pin);

}  // namespace tla::liberty
