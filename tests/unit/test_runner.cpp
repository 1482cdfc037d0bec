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
    fs::path folder = scratch("served_count");
    std::string runs = (folder / "runs").string(), cache = (folder / "cache").string();

    // none of 3 in the cache
    Runner first(runs, cache, 1);
    auto results = first.run({tiny_deck(1000), tiny_deck(2000), tiny_deck(3000)}, "empty cache");
    EXPECT_EQ(cached_count(results), 0);
    EXPECT_EQ(first.served(), 0);
    EXPECT_EQ(first.simulated(), 3);

    // 2 of 4, then 4 of 5 on the same runner
    Runner second(runs, cache, 1);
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
