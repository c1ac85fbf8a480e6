// Scratch folders of the tests
#pragma once
#include <filesystem>
#include <string>

#include "test_util.hpp"

namespace tla::test {

struct ScratchDir {
  explicit ScratchDir(const std::string& tag) : path(temp_dir(tag)) {}
  ~ScratchDir() {
    std::error_code ignored;
    std::filesystem::remove_all(path, ignored);
  }
  ScratchDir(const ScratchDir&) = delete;
  ScratchDir& operator=(const ScratchDir&) = delete;
  std::string path;
};

}  // namespace tla::test
