#pragma once

#include <map>
#include <ostream>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "nldm/table.h"
#include "spice/cell_deck.h"
#include "spice/deck.h"
#include "spice/runner.h"
#include "timing/words.h"

namespace stackarc {

struct CheckThreeStateOptions {
    std::string config;
    std::string corner;
    std::string work;                // run folders and cache root
    std::vector<std::string> arcs;   // arcs.json files
    std::vector<std::string> nldm;   // nldm.json files, in the order of arcs
    int jobs = 0;
};

// The specification's bound on a table entry against ngspice
constexpr double kTableBoundPct = 5.0;
constexpr double kTableBoundPs = 2.0;

// A grid point near the middle of the table and a point between grid points in both axes
std::vector<std::pair<double, double>> three_state_check_points(const Table& table);

// Capacitor to place for a load index at a three-state pin of nldm.json: the index less the pin's
// driver-off capacitance; a missing capacitance or an index at or below it is an error
double three_state_placed_pf(const nlohmann::json& nldm, const std::string& pin, double index_pf);

// Empty when a table value lies within the bound of the simulated one, else why not
std::string three_state_point_miss(double table_ns, double simulated_ns);

// One point of one state and edge, and the table values it is held against
struct ThreeStatePoint {
    std::string cell, label, related_pin, pin;
    TimingType type = TimingType::combinational;
    RiseFall input_edge = RiseFall::rise, output_edge = RiseFall::rise;
    std::map<std::string, int> side;
    double slew_ns = 0, load_pf = 0, placed_pf = 0;
    double table_delay_ns = 0, table_transition_ns = 0;
    bool has_transition = false;
};

// Shared state of the steps of run_check_three_state
struct ThreeStateRun {
    Corner corner;
    std::string template_dir;
    std::string work;                    // absolute
    std::string model_file;
    std::vector<CellSetup> setups;       // cells with a three-state output
    std::vector<ThreeStatePoint> points;
    std::vector<size_t> setup_of;        // index into setups, per point
    std::vector<Deck> decks;             // per point
    std::vector<DeckResult> results;     // per point
};

struct ThreeStateTally {
    int misses = 0;    // figures off the bound
    int failures = 0;  // runs without a value
};

// STEPS, IN THE ORDER OF run_check_three_state
ThreeStateRun start_three_state_run(const CheckThreeStateOptions& options);  // writes the model file

// Cell set-up from arcs.json, and the pins of its outputs that can float
CellSetup three_state_setup(const nlohmann::json& arcs, const std::string& arcs_path,
                            std::set<std::string>& three_state_pins);

// Check points of every state and edge of the three-state pins, with their table values
std::vector<ThreeStatePoint> three_state_points(const nlohmann::json& arcs, const nlohmann::json& nldm,
                                                const std::set<std::string>& three_state_pins,
                                                const std::string& cell, const std::string& nldm_path);

// Adds one cell's set-up and points; a cell without a three-state output adds nothing
void read_three_state_cell(ThreeStateRun& run, const std::string& arcs_path, const std::string& nldm_path);

Deck three_state_deck(const ThreeStatePoint& point, const CellSetup& setup, size_t index);
void run_three_state_decks(ThreeStateRun& run, int jobs);

// Prints the pass, miss or fail lines of one point and counts them
void report_three_state_point(const ThreeStatePoint& point, const DeckResult& result, ThreeStateTally& tally,
                              std::ostream& out);

int run_check_three_state(const CheckThreeStateOptions& options);

}  // namespace stackarc
