#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "commands.h"
#include "nldm/characterise.h"
#include "spice/measure.h"

namespace stackarc {

// Pin pair and input edge whose states share one grid
struct PinPairEdge {
    size_t arc = 0;
    RiseFall input_edge = RiseFall::rise;
    std::vector<size_t> tables;          // one per state
    std::vector<double> slews;           // ns
    std::vector<double> loads;           // pF
    bool failed = false;
    std::string reason;
    std::string run_folder;
    double worst_excess = 0;             // worst probe error over its bound, after refinement
    int rounds = 0;
};

using GridPoint = std::pair<double, double>;  // slew ns, load pF

struct StateEdgeResults {
    std::map<GridPoint, PointResult> points;
    Estimate estimate;        // slowest input, for the stop time
    Estimate fast_estimate;   // fastest input, for the time step
    double max_load_pf = 0;
    bool failed = false;
    std::string reason;
    std::string run_folder;
};

// Points to simulate by table index: slew ns, load pF, stop ns and, for a table deck, the
// expected transition ns
using PointRequests = std::map<size_t, std::vector<std::vector<double>>>;

struct CharacteriseContext {
    std::string arcs_path;
    nlohmann::json arcs;
    CellSetup setup;
    Grid grid;
    double area_um2 = 0;
    std::vector<double> base_slews;          // ns
    Runner* runner = nullptr;
    std::filesystem::path failed_dir;        // runs kept after a failure
    std::vector<StateEdgeTable> tables;
    std::vector<PinPairEdge> pair_edges;
    std::vector<StateEdgeResults> results;   // one per table
    std::map<std::string, double> max_load;  // pF by output pin
    int simulated_points = 0;
    nlohmann::json failures = nlohmann::json::array();
    nlohmann::json timing = nlohmann::json::array();
    nlohmann::json refinement = nlohmann::json::array();
    nlohmann::json pins = nlohmann::json::object();
};

// ARCS
// Reads the cell's ports, netlist and area; a missing key, netlist or area is an InputError
void read_cell_inputs(CharacteriseContext& context, const CharacteriseOptions& options, const Corner& corner);

// DRIVER-OFF CAPACITANCE
// Input levels of every truth-table row in which the output floats, by row
std::map<size_t, std::map<std::string, int>> floating_states(const CharacteriseContext& context,
                                                             const std::vector<std::string>& inputs, const std::string& pin);

// Runs charge decks and reads (rise, fall) capacitance in pF from each; a failed deck is kept
// and stops the run with its subject in the message
std::vector<std::pair<double, double>> run_charge_decks(CharacteriseContext& context, const std::vector<Deck>& decks,
                                                        const std::vector<std::string>& subjects, const std::string& label);

void measure_off_capacitance(CharacteriseContext& context);

// STATE-EDGE TABLES
void plan_tables(CharacteriseContext& context);

// POINT RUNS
// Decks of one attempt, with the requests that each deck point serves
struct PointDecks {
    std::vector<Deck> decks;
    std::vector<size_t> tables;                                           // by deck
    std::vector<std::vector<std::vector<double>>> simulated;              // by deck, one per deck point
    std::vector<std::vector<std::vector<std::vector<double>>>> requested; // by deck and deck point
};

PointDecks point_decks(const CharacteriseContext& context, const PointRequests& pending, const std::string& label,
                       int attempt);

// Stores the points that passed; returns the failed ones with their stop time doubled, or on the
// last attempt fails their table and keeps the run
PointRequests take_point_results(CharacteriseContext& context, const PointDecks& decks, const std::vector<DeckResult>& results,
                                 int attempt);

// Runs the points, doubling the stop time of a failed point at most twice
void run_points(CharacteriseContext& context, const PointRequests& requests, const std::string& label);

// A pin-pair edge with a failed table fails with that table's label, reason and run; the first
// failure stays
void fail_pair_edges_of_failed_tables(CharacteriseContext& context);

// MAXIMUM LOAD
PointRequests load_probes(const CharacteriseContext& context);
PointRequests estimate_max_loads(CharacteriseContext& context);
void correct_max_loads(CharacteriseContext& context);
void find_max_loads(CharacteriseContext& context);

// BASE GRID
void lay_base_grids(CharacteriseContext& context);

// ROUNDS
PointRequests missing_points(const CharacteriseContext& context);

// Adds the rows and columns the centre probes ask for; true when a grid grew
bool grow_grids(CharacteriseContext& context, int round);

void refine_grids(CharacteriseContext& context);

// REFINEMENT LIMIT
void fail_unrefined_pair_edges(CharacteriseContext& context);

// TIMING GROUPS
// Delay and transition tables of every state of a pin-pair edge, on its grid
std::vector<StateTables> pair_edge_tables(const CharacteriseContext& context, const PinPairEdge& pair_edge);

// Lists the failed pin-pair edges in failures and writes the timing groups and refinement
// summary of every arc without one
void merge_states(CharacteriseContext& context);

// PIN CAPACITANCE
// One charge deck for every input pin and each (output, side levels) of its arcs' states; the
// pin of each deck is added to pins. An input without an arc is a RunError.
std::vector<Deck> pin_capacitance_decks(const CharacteriseContext& context, std::vector<std::string>& pins);

void measure_pin_capacitance(CharacteriseContext& context);

// Input pins from their states' (rise, fall) capacitance, output pins from the arcs file
void list_pins(CharacteriseContext& context, const std::map<std::string, std::vector<std::pair<double, double>>>& by_pin);

// WRITE
void write_characterisation(const CharacteriseContext& context, const std::string& out);

}  // namespace stackarc
