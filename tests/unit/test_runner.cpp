#include <gtest/gtest.h>

#include <sys/wait.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <string>

#include "commands.h"
#include "spice/deck.h"
#include "spice/runner.h"
#include "util/error.h"
#include "util/files.h"

#include "test_folder.h"

using namespace stackarc;
using stackarc::test::test_folder;
namespace fs = std::filesystem;

// RESULT CACHE
TEST(ResultCache, KeyFollowsIncludedFileContent) {
    fs::path folder = test_folder("cache_key");
    std::string include = (folder / "models.spice").string();
    std::ofstream(include) << ".param a=1\n";
    Deck deck{"d", "* title\n.include " + include + "\n.end\n", {include}};

    Runner first((folder / "runs").string(), (folder / "cache").string(), 1);
    std::string before = first.cache_key(deck);
    EXPECT_EQ(before, first.cache_key(deck));

    std::ofstream(include) << ".param a=2\n";
    Runner second((folder / "second_runs").string(), (folder / "cache").string(), 1);
    EXPECT_NE(before, second.cache_key(deck));
}

TEST(ResultCache, KeyIgnoresWhereTheProjectLies) {
    fs::path one = test_folder("cache_one"), two = test_folder("cache_two");
    for (const auto& folder : {one, two}) std::ofstream(folder / "models.spice") << ".param a=1\n";
    Deck first{"d", "* t\n.include " + (one / "models.spice").string() + "\n", {(one / "models.spice").string()}};
    Deck second{"d", "* t\n.include " + (two / "models.spice").string() + "\n", {(two / "models.spice").string()}};
    Runner runner((one / "runs").string(), (one / "cache").string(), 1);
    EXPECT_EQ(runner.cache_key(first), runner.cache_key(second));
}

TEST(ResultCache, MissingIncludeFails) {
    fs::path folder = test_folder("cache_missing");
    Deck deck{"d", "* t\n.include nokit.spice\n", {(folder / "nokit.spice").string()}};
    Runner runner((folder / "runs").string(), (folder / "cache").string(), 1);
    EXPECT_ANY_THROW(runner.cache_key(deck));
}

// SERVED COUNT
// Decks named by their resistor so that each has its own key
namespace {

Deck tiny_deck(int ohms) {
    std::string name = "r" + std::to_string(ohms);
    return Deck{name, "* served count " + name + "\nV1 a 0 1\nR1 a 0 " + std::to_string(ohms) + "\n.op\n.end\n", {}};
}

int cached_count(const std::vector<DeckResult>& results) {
    int count = 0;
    for (const auto& result : results) {
        EXPECT_TRUE(result.ran) << result.name << ": " << result.message;
        if (result.cached) ++count;
    }
    return count;
}

}  // namespace

TEST(ResultCache, ServedCountsTheDecksFromTheCache) {
    fs::path folder = test_folder("served_count");
    std::string runs = (folder / "runs").string(), cache = (folder / "cache").string();

    // none of 3 in the cache
    Runner first(runs, cache, 1);
    auto results = first.run({tiny_deck(1000), tiny_deck(2000), tiny_deck(3000)}, "empty cache");
    EXPECT_EQ(cached_count(results), 0);
    EXPECT_EQ(first.served(), 0);
    EXPECT_EQ(first.simulated(), 3);

    // 2 of 4, then 4 of 5 on the same runner
    Runner second((folder / "second_runs").string(), cache, 1);
    results = second.run({tiny_deck(1000), tiny_deck(4000), tiny_deck(3000), tiny_deck(5000)}, "two cached");
    EXPECT_EQ(cached_count(results), 2);
    EXPECT_TRUE(results[0].cached && !results[1].cached && results[2].cached && !results[3].cached);
    EXPECT_EQ(second.served(), 2);
    EXPECT_EQ(second.simulated(), 2);
    results = second.run({tiny_deck(5000), tiny_deck(6000), tiny_deck(4000), tiny_deck(2000), tiny_deck(1000)}, "four cached");
    EXPECT_EQ(cached_count(results), 4);
    EXPECT_FALSE(results[1].cached);
    EXPECT_EQ(second.served(), 2 + 4);
    EXPECT_EQ(second.simulated(), 2 + 1);
}

// RUN FOLDER LOCK
namespace {

std::string error_of_runner(const fs::path& folder) {
    try {
        Runner runner((folder / "runs").string(), (folder / "cache").string(), 1);
    } catch (const RunError& error) {
        return error.what();
    }
    return "";
}

}  // namespace

TEST(RunFolder, SecondRunnerOnAHeldFolderStops) {
    fs::path folder = test_folder("run_lock");
    {
        Runner held((folder / "runs").string(), (folder / "cache").string(), 1);
        std::string message = error_of_runner(folder);
        EXPECT_NE(message.find("run folder " + (folder / "runs").string() + " is in use by another run"), std::string::npos)
            << message;
        EXPECT_NE(message.find("process " + std::to_string(::getpid())), std::string::npos) << message;
        Runner beside((folder / "other_runs").string(), (folder / "cache").string(), 1);
    }
    EXPECT_EQ(error_of_runner(folder), "");
}

// A second process, as a user with two terminals would start it
TEST(RunFolder, FolderHeldByAnotherProcess) {
    fs::path folder = test_folder("run_lock_process");
    int held[2], release[2];
    ASSERT_EQ(::pipe(held), 0);
    ASSERT_EQ(::pipe(release), 0);
    pid_t child = ::fork();
    ASSERT_GE(child, 0);
    if (child == 0) {
        int status = 1;
        try {
            Runner runner((folder / "runs").string(), (folder / "cache").string(), 1);
            char byte = 'h';
            if (::write(held[1], &byte, 1) == 1 && ::read(release[0], &byte, 1) == 1) status = 0;
        } catch (...) {
        }
        ::_exit(status);
    }
    char byte = 0;
    ASSERT_EQ(::read(held[0], &byte, 1), 1);
    std::string message = error_of_runner(folder);
    EXPECT_NE(message.find("is in use by another run (process " + std::to_string(child) + ")"), std::string::npos)
        << message;

    ASSERT_EQ(::write(release[1], &byte, 1), 1);
    int status = 0;
    ::waitpid(child, &status, 0);
    EXPECT_TRUE(WIFEXITED(status) && WEXITSTATUS(status) == 0);
    EXPECT_EQ(error_of_runner(folder), "");
    for (int end : {held[0], held[1], release[0], release[1]}) ::close(end);
}

// A characterisation into a held run folder stops before it removes the kept failures or writes
// its output, so the run that holds the folder keeps its own
TEST(RunFolder, CharacteriseIntoAHeldFolderTouchesNothing) {
    fs::path folder = test_folder("run_lock_characterise");
    const std::string cell = "sky130_fd_sc_hd__inv_1";
    // the netlist is copied beside the cell geometry that extraction writes with it
    std::string netlist = (folder / (cell + ".spice")).string();
    fs::copy_file(std::string(STACKARC_SOURCE_DIR) + "/tests/cases/netlists/" + cell + ".spice", netlist);
    write_if_changed((folder / (cell + ".json")).string(),
                     "{\"cell\": \"" + cell + "\", \"width_um\": 1.38, \"height_um\": 2.72, \"area_um2\": 3.7536}");
    std::string arcs = (folder / "arcs.json").string();
    RecogniseOptions recognise{netlist, cell, arcs};
    ASSERT_EQ(run_recognise(recognise), 0);
    fs::path out = folder / "cells" / "tt" / cell / "nldm.json";
    write_if_changed(out.string(), "earlier run");
    write_if_changed((out.parent_path() / "failed" / "kept.txt").string(), "kept failure");

    CharacteriseOptions options;
    options.arcs = arcs;
    options.config = std::string(STACKARC_SOURCE_DIR) + "/config/sky130hd.toml";
    options.corner = "tt";
    options.out = out.string();
    options.work = (folder / "work").string();
    options.jobs = 1;
    Runner held((folder / "work" / "runs" / "tt" / cell).string(), (folder / "work" / "cache").string(), 1);
    try {
        run_characterise(options);
        FAIL() << "the second run went on";
    } catch (const RunError& error) {
        EXPECT_NE(std::string(error.what()).find("is in use by another run"), std::string::npos) << error.what();
    }
    EXPECT_EQ(read_text(out.string()), "earlier run");
    EXPECT_TRUE(fs::exists(out.parent_path() / "failed" / "kept.txt"));
    EXPECT_FALSE(fs::exists(folder / "work" / "runs" / "tt" / cell / "worker0"));
}
