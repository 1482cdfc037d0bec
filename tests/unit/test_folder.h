#pragma once

#include <filesystem>
#include <map>
#include <ostream>
#include <string>

namespace stackarc::test {

// A fresh, empty folder that belongs to the running test alone. Every call gives a new one, labelled
// with `name` when one is given. The folder is removed when the test passes; a failed test keeps it
// and prints its path.
std::filesystem::path test_folder(const std::string& name = "");

// A folder of this process for a fixture that is built once and shared by several tests. It stays
// until the end of the process and is removed there when no test failed.
std::filesystem::path process_folder(const std::string& name);

// The folders of one test process. They sit under a root that mkdtemp makes under `parent` (the
// temp folder when `parent` is empty) on first use, so two processes never share a folder.
class FolderKeeper {
public:
    explicit FolderKeeper(std::filesystem::path parent = {});

    void start(const std::string& test);
    std::filesystem::path folder(const std::string& name);
    std::filesystem::path shared(const std::string& name);
    void finish(bool failed, std::ostream& log);
    void close(bool passed);

    const std::filesystem::path& root() const { return root_; }

private:
    const std::filesystem::path& made_root();

    std::filesystem::path parent_;
    std::filesystem::path root_;
    std::string test_;
    bool running_ = false;
    bool made_ = false;                 // the running test has a folder
    std::map<std::string, int> labels_;  // calls of the running test per label
};

}  // namespace stackarc::test
