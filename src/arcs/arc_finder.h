#pragma once

#include <cstdint>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "logic/cell_logic.h"
#include "timing/words.h"

namespace stackarc::arcs {

// One stage of a stage chain and the path that switches in it
struct ChainLink {
    int stage = 0;
    std::string output;
    std::string switching_input;
    Network network = Network::pulldown;
    int depth = 0;        // device groups in series
    int position = 0;     // of the switching input, 1 next to the output
};

struct Edge {
    RiseFall input = RiseFall::rise;   // of the related pin
    RiseFall output = RiseFall::rise;  // for three-state arcs the level left toward or returned from
    std::vector<ChainLink> chain;
};

struct State {
    std::vector<std::pair<std::string, int>> side;  // other inputs in input order
    std::string when;                               // empty for a cell with one input
    std::string sdf_cond;
    TimingSense timing_sense = TimingSense::positive_unate;
    std::vector<Edge> edges;
};

struct Arc {
    std::string related_pin;
    std::string pin;
    TimingType timing_type = TimingType::combinational;
    std::vector<State> states;
};

std::vector<Arc> find_arcs(const logic::CellLogic& cell);

// Stages whose outputs change on the way from the switching input to the pin, from the input to the pin.
// Rows give the input levels before and after the edge and differ only in the switching input.
std::vector<ChainLink> stage_chain(const logic::CellLogic& cell, const std::string& pin, uint64_t before,
                                   uint64_t after);

// The arcs.json document of one cell
nlohmann::ordered_json arcs_json(const logic::CellLogic& cell, const std::vector<Arc>& arcs,
                                 const std::string& netlist);

}  // namespace stackarc::arcs
