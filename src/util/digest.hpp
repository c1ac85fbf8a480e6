#pragma once
// SHA-256 of text and of files, as lowercase hex.
#include <optional>
#include <string>

namespace tla {

std::string sha256_hex(const std::string& text);

// The digest of a file's bytes; nothing if the file cannot be read.
std::optional<std::string> file_sha256(const std::string& path);

}  // namespace tla
