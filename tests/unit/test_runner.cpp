#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include "spice/deck.h"
#include "spice/runner.h"
#include "test_folder.h"

using namespace stackarc;
namespace fs = std::filesystem;

namespace {

fs::path scratch(const std::string& name) { return test::test_folder(name); }

}  // namespace

// RESULT CACHE
TEST(ResultCache, KeyFollowsIncludedFileContent) {
    fs::path folder = scratch("cache_key");
    std::string include = (folder / "models.spice").string();
    std::ofstream(include) << ".param a=1\n";
    Deck deck{"d", "* title\n.include " + include + "\n.end\n", {include}};

    Runner first((folder / "runs").string(), (folder / "cache").string(), 1);
    std::string before = first.cache_key(deck);
    EXPECT_EQ(before, first.cache_key(deck));

    std::ofstream(include) << ".param a=2\n";
    Runner second((folder / "runs").string(), (folder / "cache").string(), 1);
    EXPECT_NE(before, second.cache_key(deck));
}

TEST(ResultCache, KeyIgnoresWhereTheProjectLies) {
    fs::path one = scratch("cache_one"), two = scratch("cache_two");
    for (const auto& folder : {one, two}) std::ofstream(folder / "models.spice") << ".param a=1\n";
    Deck first{"d", "* t\n.include " + (one / "models.spice").string() + "\n", {(one / "models.spice").string()}};
    Deck second{"d", "* t\n.include " + (two / "models.spice").string() + "\n", {(two / "models.spice").string()}};
    Runner runner((one / "runs").string(), (one / "cache").string(), 1);
    EXPECT_EQ(runner.cache_key(first), runner.cache_key(second));
}

TEST(ResultCache, MissingIncludeFails) {
    fs::path folder = scratch("cache_missing");
    Deck deck{"d", "* t\n.include nokit.spice\n", {(folder / "nokit.spice").string()}};
    Runner runner((folder / "runs").string(), (folder / "cache").string(), 1);
    EXPECT_ANY_THROW(runner.cache_key(deck));
}
