#include "test_folder.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>

namespace stackarc::test {

namespace fs = std::filesystem;

FolderKeeper::FolderKeeper(fs::path parent) : parent_(std::move(parent)) {}

const fs::path& FolderKeeper::made_root() {
    if (!root_.empty()) return root_;
    fs::path parent = parent_.empty() ? fs::temp_directory_path() : parent_;
    std::string pattern = (parent / "stackarc_tests_XXXXXX").string();
    if (!mkdtemp(pattern.data()))
        throw std::runtime_error("cannot make the test folder root under " + parent.string() + ": " + std::strerror(errno));
    root_ = pattern;
    return root_;
}

void FolderKeeper::start(const std::string& test) {
    // parameterised tests carry '/' in their names
    test_ = test;
    std::replace(test_.begin(), test_.end(), '/', '_');
    running_ = true;
    made_ = false;
    labels_.clear();
}

fs::path FolderKeeper::folder(const std::string& name) {
    if (!running_) throw std::logic_error("a test folder is asked for outside a test");
    fs::path test_dir = made_root() / test_;

    // A test that runs again in this process (--gtest_repeat) finds the folder of its last run
    if (!made_) {
        fs::remove_all(test_dir);
        fs::create_directory(test_dir);
        made_ = true;
    }

    std::string base = name.empty() ? "folder" : name;
    int& count = labels_[base];
    fs::path result;
    do {
        ++count;
        result = test_dir / (count == 1 ? base : base + "_" + std::to_string(count));
    } while (fs::exists(result));
    fs::create_directories(result);
    return result;
}

fs::path FolderKeeper::shared(const std::string& name) {
    fs::path result = made_root() / "shared" / name;
    fs::create_directories(result);
    return result;
}

void FolderKeeper::finish(bool failed, std::ostream& log) {
    if (made_) {
        fs::path test_dir = root_ / test_;
        std::error_code error;
        if (!failed) fs::remove_all(test_dir, error);
        if (failed || error) log << "Folder of " << test_ << " is kept: " << test_dir.string() << "\n" << std::flush;
    }
    running_ = false;
    made_ = false;
    labels_.clear();
}

void FolderKeeper::close(bool passed) {
    if (root_.empty()) return;
    std::error_code error;
    if (passed) fs::remove_all(root_ / "shared", error);
    if (fs::is_empty(root_, error) && !error) fs::remove(root_, error);
}

// LISTENER
namespace {

FolderKeeper& keeper() {
    static FolderKeeper keeper;
    return keeper;
}

class FolderListener : public ::testing::EmptyTestEventListener {
    void OnTestStart(const ::testing::TestInfo& info) override {
        keeper().start(std::string(info.test_suite_name()) + "." + info.name());
    }
    void OnTestEnd(const ::testing::TestInfo& info) override { keeper().finish(info.result()->Failed(), std::cout); }
    void OnTestProgramEnd(const ::testing::UnitTest& unit) override { keeper().close(unit.Passed()); }
};

// gtest_main owns main, so the listener is appended while the program starts
const bool kListening = [] {
    ::testing::UnitTest::GetInstance()->listeners().Append(new FolderListener);
    return true;
}();

}  // namespace

fs::path test_folder(const std::string& name) { return keeper().folder(name); }

fs::path process_folder(const std::string& name) { return keeper().shared(name); }

// TESTS OF THE FOLDERS
namespace {

void touch(const fs::path& file) { std::ofstream(file) << "x\n"; }

size_t occurrences(const std::string& text, const std::string& part) {
    size_t count = 0;
    for (size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + part.size())) ++count;
    return count;
}

}  // namespace

TEST(TestFolder, EveryCallGivesAFreshFolder) {
    fs::path first = test_folder(), second = test_folder();
    fs::path named = test_folder("cells"), named_again = test_folder("cells");
    for (const fs::path& folder : {first, second, named, named_again}) {
        EXPECT_TRUE(fs::is_directory(folder)) << folder;
        EXPECT_TRUE(fs::is_empty(folder)) << folder;
    }
    EXPECT_NE(first, second);
    EXPECT_NE(named, named_again);
    EXPECT_EQ(named.filename(), "cells");
    EXPECT_EQ(first.parent_path(), named.parent_path());
}

// The root is made by mkdtemp, so its name carries a random part and no fixed path
TEST(TestFolder, FolderSitsUnderARootOfTheProcess) {
    fs::path folder = test_folder();
    fs::path test_dir = folder.parent_path(), root = test_dir.parent_path();
    EXPECT_EQ(test_dir.filename(), "TestFolder.FolderSitsUnderARootOfTheProcess");
    EXPECT_TRUE(fs::equivalent(root.parent_path(), fs::temp_directory_path())) << root;
    std::string root_name = root.filename().string();
    EXPECT_EQ(root_name.rfind("stackarc_tests_", 0), 0u) << root_name;
    EXPECT_EQ(root_name.size(), std::string("stackarc_tests_XXXXXX").size()) << root_name;
    EXPECT_NE(root_name, "stackarc_tests_XXXXXX");
    EXPECT_EQ(process_folder("fixture").parent_path().parent_path(), root);
}

// Two keepers stand for two test processes that run the same test with the same temp folder
TEST(TestFolder, TwoProcessesGetTwoRoots) {
    fs::path parent = test_folder();
    FolderKeeper one(parent), two(parent);
    one.start("Suite.Same");
    two.start("Suite.Same");
    fs::path first = one.folder("out"), second = two.folder("out");
    EXPECT_NE(one.root(), two.root());
    EXPECT_NE(first, second);
    EXPECT_EQ(first.filename(), second.filename());
}

TEST(TestFolder, PassedTestLosesItsFolder) {
    FolderKeeper keeper(test_folder());
    keeper.start("Suite.Passes");
    fs::path folder = keeper.folder("");
    touch(folder / "result.txt");
    std::ostringstream log;
    keeper.finish(false, log);
    EXPECT_FALSE(fs::exists(folder));
    EXPECT_FALSE(fs::exists(keeper.root() / "Suite.Passes"));
    EXPECT_EQ(log.str(), "");

    // the root goes too, now that it is empty
    EXPECT_TRUE(fs::exists(keeper.root()));
    keeper.close(true);
    EXPECT_FALSE(fs::exists(keeper.root()));
}

TEST(TestFolder, FailedTestKeepsItsFolderAndNamesItOnce) {
    FolderKeeper keeper(test_folder());
    keeper.start("Suite.Fails");
    fs::path first = keeper.folder(""), second = keeper.folder("");
    touch(first / "result.txt");
    std::ostringstream log;
    keeper.finish(true, log);
    EXPECT_TRUE(fs::exists(first / "result.txt"));
    EXPECT_TRUE(fs::exists(second));
    fs::path test_dir = keeper.root() / "Suite.Fails";
    EXPECT_EQ(occurrences(log.str(), test_dir.string()), 1u) << log.str();

    keeper.close(false);
    EXPECT_TRUE(fs::exists(first / "result.txt"));
}

// A test that makes no folder leaves nothing, and no root is made for it
TEST(TestFolder, TestWithoutFolderLeavesNoRoot) {
    FolderKeeper keeper(test_folder());
    keeper.start("Suite.Reads");
    std::ostringstream log;
    keeper.finish(true, log);
    keeper.close(false);
    EXPECT_TRUE(keeper.root().empty());
    EXPECT_EQ(log.str(), "");
}

TEST(TestFolder, SharedFolderLastsUntilAPassingEnd) {
    fs::path parent = test_folder();
    for (bool passed : {true, false}) {
        FolderKeeper keeper(parent);
        fs::path shared = keeper.shared("fit");
        EXPECT_EQ(keeper.shared("fit"), shared);
        touch(shared / "csm.json");
        keeper.start("Suite.Uses");
        keeper.folder("");
        std::ostringstream log;
        keeper.finish(false, log);
        EXPECT_TRUE(fs::exists(shared / "csm.json"));
        keeper.close(passed);
        EXPECT_EQ(fs::exists(keeper.root()), !passed) << (passed ? "after a passing run" : "after a failing run");
        EXPECT_EQ(fs::exists(shared / "csm.json"), !passed);
    }
}

TEST(TestFolder, RepeatedTestStartsEmpty) {
    FolderKeeper keeper(test_folder());
    std::ostringstream log;
    keeper.start("Suite.Repeats");
    touch(keeper.folder("out") / "result.txt");
    keeper.finish(true, log);
    keeper.start("Suite.Repeats");
    fs::path again = keeper.folder("out");
    EXPECT_EQ(again.filename(), "out");
    EXPECT_TRUE(fs::is_empty(again));
}

TEST(TestFolder, FolderOutsideATestFails) {
    FolderKeeper keeper(test_folder());
    EXPECT_THROW(keeper.folder("out"), std::logic_error);
    keeper.start("Suite.Ends");
    std::ostringstream log;
    keeper.finish(false, log);
    EXPECT_THROW(keeper.folder("out"), std::logic_error);
}

TEST(TestFolder, MissingParentFailsWithItsName) {
    fs::path parent = test_folder() / "missing";
    FolderKeeper keeper(parent);
    keeper.start("Suite.Lost");
    try {
        keeper.folder("out");
        ADD_FAILURE() << "no error for a missing parent";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find(parent.string()), std::string::npos) << error.what();
    }
    EXPECT_FALSE(fs::exists(parent));
}

}  // namespace stackarc::test
