// SHA-256 digests
#pragma once
#include <optional>
#include <string>

namespace tla {

std::string sha256_hex(const std::string& text);

std::optional<std::string> file_sha256(const std::string& path);

}  // namespace tla
