// Tests of the temporary folders
#include <gtest/gtest.h>

#include <filesystem>

#include "test_util.hpp"

using namespace tla;

TEST(TempDirs, RemovedWithTheirFiles) {
  const std::string dir = test::temp_dir("removed");
  test::write_temp(dir, "a.txt", "text\n");
  ASSERT_TRUE(std::filesystem::exists(dir + "/a.txt"));
  test::temp_dirs().remove_all();
  EXPECT_FALSE(std::filesystem::exists(dir));
}
