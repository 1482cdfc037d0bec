#pragma once

#include <functional>
#include <string>
#include <vector>

#include "spice/deck.h"

namespace stackarc {

struct DeckResult {
    std::string name;
    bool ran = false;                     // ngspice exited normally
    bool cached = false;
    std::vector<std::string> lines;       // tagged lines of the log
    std::string message;                  // why it did not run
    std::string run_folder;               // where the deck and its log are kept after a failure
};

// A runner holds its run folder for its whole life: a second runner on the same folder, in this
// process or another, stops at once with an error that names the holder, so two runs never share
// worker folders.
class Runner {
public:
    Runner(std::string work_dir, std::string cache_dir, int jobs);
    ~Runner();
    Runner(const Runner&) = delete;
    Runner& operator=(const Runner&) = delete;

    // Runs every deck once, or serves it from the cache; results come back in the decks' order
    std::vector<DeckResult> run(const std::vector<Deck>& decks, const std::string& label);

    // Keeps the deck and log of a failed run in `folder`
    void keep(const Deck& deck, const DeckResult& result, const std::string& folder) const;

    std::string cache_key(const Deck& deck);
    int jobs() const { return jobs_; }
    int simulated() const { return simulated_; }
    int served() const { return served_; }

private:
    std::string file_hash(const std::string& path);
    DeckResult run_one(const Deck& deck, int worker);

    std::string work_dir_;
    std::string cache_dir_;
    int lock_fd_ = -1;
    int jobs_;
    int simulated_ = 0;
    int served_ = 0;
    std::vector<std::pair<std::string, std::string>> file_hashes_;
};

}  // namespace stackarc
