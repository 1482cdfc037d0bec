#pragma once

#include <filesystem>
#include <map>
#include <ostream>
#include <set>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "commands.h"
#include "csm/playback.h"
#include "nldm/config.h"
#include "spice/cell_deck.h"
#include "spice/deck.h"
#include "spice/measure.h"
#include "spice/runner.h"

namespace stackarc::csm {

constexpr int kStopDoublings = 2;
constexpr double kSettledShare = 0.1;  // output must end within 10% of VDD of its rail

// One point to simulate on each side; a disable point has load 0 and stands for the held output
struct PlaybackJob {
    size_t model = 0;
    size_t shape = 0;
    size_t load = 0;
    double stop_ns = 0;
    double transition_ns = 0;
};

// RUN CONTEXT
struct PlaybackRun {
    Config config;
    PlaybackConfig playback;
    Corner corner;
    CsmCell cell;
    ModelFile fitted;  // csm_fitted.sp, empty when no model is fitted and the file is absent
    nlohmann::json nldm;
    std::string nldm_path;
    CellSetup setup;
    std::filesystem::path cell_dir, work, run_dir, failed_dir;

    // filled by plan_playback
    std::vector<PlaybackJob> jobs;
    std::map<size_t, std::string> model_paths;  // model index to its own model file
    std::map<size_t, std::string> unplayable;   // model index to the reason it is not run
    size_t fitted_count = 0;
};

using PointKey = std::tuple<size_t, size_t, size_t>;  // model, shape, load

struct PointOutcome {
    bool measured = false;
    double delay_ps = 0;
    double slew_ps = 0;
    std::string status;  // no_crossing or not_settled when not measured
    std::string reason;
};

struct SideRecord {
    std::map<PointKey, PointOutcome> outcomes;
    int points = 0;  // simulated, cached decks not counted
    int decks = 0;
    int cached = 0;
    double seconds = 0;
};

// The decks of one attempt, each with the jobs it holds
struct AttemptDecks {
    std::vector<Deck> decks;
    std::vector<std::vector<PlaybackJob>> owners;
};

struct PlaybackJudgement {
    std::vector<PlaybackPoint> rows;
    std::set<std::string> written;                         // models that pass at every point
    std::vector<std::pair<size_t, PlaybackPoint>> misses;  // model index and its worst point
};

// STAGES
// Reads config, csm.json, csm_fitted.sp and nldm.json and checks that they belong together
PlaybackRun read_playback_inputs(const PlaybackOptions& options);

// Writes the corner's model file and clears the folder of kept failures
// Run folder of a cell's playback under the work folder
std::filesystem::path playback_run_folder(const PlaybackRun& run, const std::string& work);

void prepare_playback_folders(PlaybackRun& run, const std::string& work);

// One job a shape and load of every fitted model, one a shape of a disable model; a model without
// a transition table is left unplayable. Writes each fitted model to its own file.
void plan_playback(PlaybackRun& run);

// The console line on what is about to run
void print_playback_plan(const PlaybackRun& run, int jobs, std::ostream& out);

AttemptDecks attempt_decks(const PlaybackRun& run, const std::vector<PlaybackJob>& pending, Side side, int attempt);

// The deck's points as read from its log; every point of a deck that did not run fails with its message
PointValues deck_values(const DeckResult& result, size_t points);

// Outcome of point `id` of a deck's result, with `values` from deck_values
PointOutcome point_outcome(const CsmModel& model, const DeckResult& result, const PointValues& values, int id, double vdd);

// Runs every job on one side, with up to two stop doublings for a point that fails or has not settled
SideRecord play_side(const PlaybackRun& run, Runner& runner, Side side);

// Rows of one fitted model, at every shape and load, from both sides' outcomes
std::vector<PlaybackPoint> model_points(const PlaybackRun& run, size_t model, const SideRecord& netlist_side,
                                        const SideRecord& model_side);

PlaybackJudgement judge_playback(const PlaybackRun& run, const SideRecord& netlist_side, const SideRecord& model_side);

// playback.csv and csm.sp, the passing models alone
void write_playback(const PlaybackRun& run, const PlaybackJudgement& judgement);

void print_playback_summary(const PlaybackRun& run, const PlaybackJudgement& judgement, const SideRecord& netlist_side,
                            const SideRecord& model_side, std::ostream& out);

// Picoseconds at the 1e-4 ps that the csv holds, so that check-csm judges the same numbers
double rounded_ps(double seconds);

std::string rate_text(const SideRecord& record);

}  // namespace stackarc::csm
