// SPICE deck templates
#pragma once
#include <map>
#include <string>

namespace tla::spice {

using Values = std::map<std::string, std::string>;

std::string read_template(const std::string& path);

// A template holds {key} placeholders. Filling refuses a placeholder with no value and a value that the template
// never asks for, so a renamed key cannot pass silently.
std::string fill(const std::string& text, const Values& values, const std::string& name);

}  // namespace tla::spice
