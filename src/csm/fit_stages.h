#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <tuple>
#include <vector>

#include <nlohmann/json.hpp>

#include "csm/law.h"
#include "csm/model.h"
#include "csm/sweeps.h"
#include "logic/cell_logic.h"
#include "netlist/spice_reader.h"
#include "spice/runner.h"

namespace stackarc::csm {

// KEYS
struct SweepKey {
    int stage;
    std::string input, output;
    std::map<std::string, double> held;
    bool operator<(const SweepKey& other) const {
        return std::tie(stage, input, output, held) < std::tie(other.stage, other.input, other.output, other.held);
    }
};

struct AcKey {
    SweepKey sweep;
    std::string next_output;
    std::vector<std::string> kept;  // inner nets of a chain stage, driven at AC
    std::vector<std::string> gates; // switching gates beside the input, driven at AC
    bool kept_on_axis = false;      // the kept nets forced together on the second axis
    double output_level = 0;        // V, the output's level then
    std::map<std::string, double> fixed;  // inner nets that gate the stage and are no node of the model
    bool operator<(const AcKey& other) const {
        return std::tie(sweep, next_output, kept, gates, kept_on_axis, output_level, fixed) <
               std::tie(other.sweep, other.next_output, other.kept, other.gates, other.kept_on_axis, other.output_level,
                        other.fixed);
    }
};

struct LeakKey {
    int stage;
    std::string output;
    std::vector<std::string> kept;
    bool operator<(const LeakKey& other) const {
        return std::tie(stage, output, kept) < std::tie(other.stage, other.output, other.kept);
    }
};

// MODELS
// One link of an edge's stage chain, with the sweep that its stage needs
struct Link {
    int stage = 0;
    std::string input, output;
    Network network = Network::pulldown;
    int depth = 0, position = 0;
    SweepKey key;
    std::vector<std::string> kept;   // empty for a single-source stage
    std::vector<std::string> gates;  // nodes of the model that gate the stage beside its input
};

struct Pending {
    ArcModel model;
    std::vector<Link> links;
    std::map<std::string, logic::Level> before;  // levels of the cell's nets before the edge
    std::map<std::string, logic::Level> after;
};

// SWEEP RESULTS
struct LeakSweeps {
    std::map<LeakKey, std::vector<size_t>> index;  // request of each kept net
    std::vector<LeakRequest> requests;
    std::vector<LeakSweep> sweeps;
    std::vector<std::string> failure;  // empty where the sweep was read
};

struct DeviceEntry {
    DeviceRequest request;
    int group = 0;
    int position = 0;  // from the stage output along its path
};

struct DeviceSweeps {
    std::vector<DeviceEntry> entries;
    std::vector<std::vector<DevicePoint>> points;
    std::vector<std::string> failure;
    std::vector<FittedLaw> laws;
    std::vector<double> two_point_n;
};

// Compound law of one stacked position
struct Compound {
    SweepKey key;
    Network network = Network::pulldown;
    std::string switching_input;
    int depth = 0, position = 0;
    FittedLaw fitted;
    std::string failure;
};

// CONTEXT
struct FitContext {
    std::string cell_name;
    std::string netlist_path;
    std::string arcs_file;  // named in input errors
    Corner corner;
    Bias bias;
    netlist::Subcircuit subcircuit;
    logic::CellLogic cell;
    SweepSetup setup;
    std::filesystem::path failed_dir;
    nlohmann::json failures = nlohmann::json::array();

    std::vector<Pending> models;
    std::map<SweepKey, StageSweep> sweeps;
    std::map<SweepKey, std::string> sweep_failure;
    std::map<AcKey, CapacitanceGrid> grids;
    std::map<AcKey, std::string> grid_failure;
    LeakSweeps leak;
    DeviceSweeps devices;
    std::vector<Compound> compounds;
};

// What the fit writes: csm_fitted.sp and csm.json
struct FitOutputs {
    std::string subcircuits;
    nlohmann::json document;
    int fitted = 0, not_built = 0, failed = 0;
};

// A string member of the arcs file; throws InputError naming `source` where it is missing
std::string text_at(const nlohmann::json& object, const char* key, const std::string& source);

// STAGES
// Every edge of every state of the arcs file becomes a model with a link a stage of its chain
void plan_models(FitContext& context, const nlohmann::json& arcs);

// Stage sweeps that the models need, in the order of their decks
std::vector<SweepKey> stage_sweep_keys(const FitContext& context);
void run_stage_sweeps(FitContext& context, Runner& runner);

// Capacitance grids of one link: the input and output grid, and for a chain link the grid over its kept nets
std::vector<AcKey> capacitance_keys(const FitContext& context, const Pending& entry, size_t link);
void run_capacitance_grids(FitContext& context, Runner& runner);

// Leakage requests of the chain links, each kept net read from a request that holds its rail devices off
void plan_leakage(FitContext& context);
void run_leakage_sweeps(FitContext& context, Runner& runner);

// Every device group on a conduction path, swept once in place
void plan_devices(FitContext& context);
void run_device_sweeps(FitContext& context, Runner& runner);

// Compound laws of the stacked positions and the device laws, spread over `jobs` threads
void fit_compounds(FitContext& context, int jobs);
void fit_device_laws(FitContext& context, int jobs);

// Fills the stages of each fitted model; a model whose sweeps, grids or laws failed takes its reason
void build_models(FitContext& context, int jobs);

FitOutputs fit_outputs(FitContext& context);

}  // namespace stackarc::csm
