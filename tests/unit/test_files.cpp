#include <gtest/gtest.h>

#include <filesystem>

#include "test_folder.h"
#include "util/files.h"

using namespace stackarc;
using stackarc::test::test_folder;

TEST(Files, Sha256KnownVectors) {
    EXPECT_EQ(sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
    EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

TEST(Files, WriteIfChangedLeavesEqualFileAlone) {
    auto path = (test_folder() / "write_test.txt").string();
    EXPECT_TRUE(write_if_changed(path, "one"));
    EXPECT_FALSE(write_if_changed(path, "one"));
    EXPECT_TRUE(write_if_changed(path, "two"));
    EXPECT_EQ(read_text(path), "two");
}
