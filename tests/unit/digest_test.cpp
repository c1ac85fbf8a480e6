// Tests of SHA-256
#include <gtest/gtest.h>

#include "scratch_dir.hpp"
#include "test_util.hpp"
#include "util/digest.hpp"

using namespace tla;

TEST(Digest, StandardVectors) {
  EXPECT_EQ(sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
  EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
  EXPECT_EQ(sha256_hex("abcdbcdecdefdefgefghfghighijhijkijkljklmklmnlmnomnopnopq"),
            "248d6a61d20638b8e5c026930c3e6039a33ce45964ff2167f6ecedd419db06c1");
  EXPECT_EQ(sha256_hex(std::string(1000000, 'a')), "cdc76e5c9914fb9281a1c7e284d73e67f1809a48a497200e046d39ccc7112cd0");
}

TEST(Digest, LengthsAroundTheBlockBoundary) {
  // 55 bytes pad into one block, 56 into two; 64 fills a block exactly.
  EXPECT_EQ(sha256_hex(std::string(55, 'a')), "9f4390f8d30c2dd92ec9f095b65e2b9ae9b0a925a5258e241c9f1e910f734318");
  EXPECT_EQ(sha256_hex(std::string(56, 'a')), "b35439a4ac6f0948b6d6f9e3c6af0f5f590ce20f1bde7090ef7970686ec6738a");
  EXPECT_EQ(sha256_hex(std::string(64, 'a')), "ffe054fe7ae0cb6dc65c3af9b61d5209f439851db43d0ba5997337df154668eb");
}

TEST(Digest, OfAFileAndOfNoFile) {
  test::ScratchDir dir("digest");
  EXPECT_EQ(file_sha256(test::write_temp(dir.path, "abc.txt", "abc")), sha256_hex("abc"));
  EXPECT_FALSE(file_sha256(dir.path + "/none.txt"));
  EXPECT_FALSE(file_sha256(dir.path));
}
