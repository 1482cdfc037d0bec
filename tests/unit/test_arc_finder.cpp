#include <gtest/gtest.h>

#include <filesystem>
#include <set>
#include <string>

#include <nlohmann/json.hpp>

#include "arcs/arc_finder.h"
#include "logic/cell_logic.h"
#include "netlist/spice_reader.h"
#include "util/error.h"
#include "util/files.h"

using namespace stackarc;

namespace {

std::string case_path(const std::string& relative) { return std::string(STACKARC_SOURCE_DIR) + "/tests/cases/" + relative; }

std::string cell_path(const std::string& cell) { return case_path("netlists/sky130_fd_sc_hd__" + cell + ".spice"); }

logic::CellLogic sample_cell(const std::string& cell) {
    return logic::analyse_cell(netlist::read_subcircuit(cell_path(cell), "sky130_fd_sc_hd__" + cell));
}

const arcs::Arc* find_arc(const std::vector<arcs::Arc>& found, const std::string& related, const std::string& pin,
                          const std::string& type) {
    for (const auto& arc : found)
        if (arc.related_pin == related && arc.pin == pin && name(arc.timing_type) == type) return &arc;
    return nullptr;
}

uint64_t row_of(const logic::CellLogic& cell, const std::map<std::string, int>& values) {
    uint64_t row = 0;
    for (size_t k = 0; k < cell.inputs.size(); ++k)
        if (values.at(cell.inputs[k])) row |= uint64_t(1) << k;
    return row;
}

}  // namespace

// Table count a cell gets: one per state and edge
TEST(Recognise, StatesAndEdgesPerCell) {
    std::map<std::string, int> expected{{"nand4_2", 8}, {"a2bb2o_1", 24}, {"mux2i_1", 12}, {"o311ai_1", 34},
                                        {"ebufn_2", 6},  {"buf_8", 2},     {"inv_1", 2}};
    for (const auto& [name, tables] : expected) {
        auto cell = sample_cell(name);
        int count = 0;
        for (const auto& arc : arcs::find_arcs(cell))
            for (const auto& state : arc.states) count += static_cast<int>(state.edges.size());
        EXPECT_EQ(count, tables) << name;
    }
}

// EXPECTED ARCS
TEST(Recognise, Nand4InputPositions) {
    auto cell = sample_cell("nand4_2");
    auto found = arcs::find_arcs(cell);
    EXPECT_EQ(found.size(), 4u);

    const arcs::Arc* arc = find_arc(found, "B", "Y", "combinational");
    ASSERT_NE(arc, nullptr);
    ASSERT_EQ(arc->states.size(), 1u);
    const auto& state = arc->states[0];
    EXPECT_EQ(state.side, (std::vector<std::pair<std::string, int>>{{"A", 1}, {"C", 1}, {"D", 1}}));
    EXPECT_EQ(state.when, "A&C&D");
    EXPECT_EQ(state.sdf_cond, "A == 1'b1 && C == 1'b1 && D == 1'b1");
    EXPECT_EQ(state.timing_sense, TimingSense::negative_unate);
    ASSERT_EQ(state.edges.size(), 2u);

    const auto& rise = state.edges[0];
    EXPECT_EQ(rise.input, RiseFall::rise);
    EXPECT_EQ(rise.output, RiseFall::fall);
    ASSERT_EQ(rise.chain.size(), 1u);
    EXPECT_EQ(rise.chain[0].network, Network::pulldown);
    EXPECT_EQ(rise.chain[0].depth, 4);
    EXPECT_EQ(rise.chain[0].position, 2);
    EXPECT_EQ(rise.chain[0].switching_input, "B");

    const auto& fall = state.edges[1];
    EXPECT_EQ(fall.output, RiseFall::rise);
    ASSERT_EQ(fall.chain.size(), 1u);
    EXPECT_EQ(fall.chain[0].network, Network::pullup);
    EXPECT_EQ(fall.chain[0].depth, 1);

    std::map<std::string, int> positions{{"A", 1}, {"B", 2}, {"C", 3}, {"D", 4}};
    for (const auto& [pin, position] : positions) {
        const arcs::Arc* input_arc = find_arc(found, pin, "Y", "combinational");
        ASSERT_NE(input_arc, nullptr) << pin;
        EXPECT_EQ(input_arc->states.at(0).edges.at(0).chain.at(0).position, position) << pin;
    }
}

TEST(Recognise, Buf8IsTwoStagePositive) {
    auto cell = sample_cell("buf_8");
    auto found = arcs::find_arcs(cell);
    ASSERT_EQ(found.size(), 1u);
    const auto& arc = found[0];
    EXPECT_EQ(arc.related_pin, "A");
    EXPECT_EQ(arc.pin, "X");
    EXPECT_EQ(arc.timing_type, TimingType::combinational);
    ASSERT_EQ(arc.states.size(), 1u);
    EXPECT_TRUE(arc.states[0].side.empty());
    EXPECT_EQ(arc.states[0].when, "");
    EXPECT_EQ(arc.states[0].timing_sense, TimingSense::positive_unate);
    for (const auto& edge : arc.states[0].edges) {
        EXPECT_EQ(edge.input, edge.output);
        ASSERT_EQ(edge.chain.size(), 2u);
        EXPECT_EQ(edge.chain[0].stage, 0);
        EXPECT_EQ(edge.chain[0].switching_input, "A");
        EXPECT_EQ(edge.chain[1].stage, 1);
        EXPECT_EQ(edge.chain[1].output, "X");
        EXPECT_NE(edge.chain[0].network, edge.chain[1].network);
    }
}

// A1_N and A2_N reach X through the inner NOR, the AOI stage and the output inverter; B1 and B2
// enter at the AOI stage. Both chains end in the same output stage.
TEST(Recognise, A2bb2oInvertedInputsPassTheInnerStage) {
    auto cell = sample_cell("a2bb2o_1");
    auto found = arcs::find_arcs(cell);
    EXPECT_EQ(found.size(), 4u);

    std::set<int> output_stages;
    for (const std::string pin : {"A1_N", "A2_N"}) {
        const arcs::Arc* arc = find_arc(found, pin, "X", "combinational");
        ASSERT_NE(arc, nullptr) << pin;
        ASSERT_EQ(arc->states.size(), 3u) << pin;
        for (const auto& state : arc->states) {
            EXPECT_EQ(state.timing_sense, TimingSense::negative_unate) << pin << " " << state.when;
            ASSERT_EQ(state.edges.size(), 2u);
            for (const auto& edge : state.edges) {
                SCOPED_TRACE(pin + " " + state.when + " " + name(edge.input));
                bool rise = edge.input == RiseFall::rise;
                EXPECT_EQ(edge.output, rise ? RiseFall::fall : RiseFall::rise);
                ASSERT_EQ(edge.chain.size(), 3u);
                const auto& inner = edge.chain[0];
                const auto& middle = edge.chain[1];
                const auto& last = edge.chain[2];
                EXPECT_EQ(inner.switching_input, pin);
                EXPECT_EQ(middle.switching_input, inner.output);
                EXPECT_EQ(last.switching_input, middle.output);
                EXPECT_EQ(last.output, "X");
                EXPECT_LT(inner.stage, middle.stage);
                EXPECT_LT(middle.stage, last.stage);
                output_stages.insert(last.stage);

                // NOR: parallel pulldown, pullup with A2_N next to the output
                EXPECT_EQ(inner.network, rise ? Network::pulldown : Network::pullup);
                EXPECT_EQ(inner.depth, rise ? 1 : 2);
                EXPECT_EQ(inner.position, rise || pin == "A2_N" ? 1 : 2);

                // AOI: pullup in series with the B1, B2 pair and next to the output, or its own pulldown
                EXPECT_EQ(middle.network, rise ? Network::pullup : Network::pulldown);
                EXPECT_EQ(middle.depth, rise ? 2 : 1);
                EXPECT_EQ(middle.position, 1);

                EXPECT_EQ(last.network, rise ? Network::pulldown : Network::pullup);
                EXPECT_EQ(last.depth, 1);
                EXPECT_EQ(last.position, 1);
            }
        }
    }

    for (const std::string pin : {"B1", "B2"}) {
        const arcs::Arc* arc = find_arc(found, pin, "X", "combinational");
        ASSERT_NE(arc, nullptr) << pin;
        ASSERT_EQ(arc->states.size(), 3u) << pin;
        for (const auto& state : arc->states) {
            EXPECT_EQ(state.timing_sense, TimingSense::positive_unate) << pin << " " << state.when;
            for (const auto& edge : state.edges) {
                SCOPED_TRACE(pin + " " + state.when + " " + name(edge.input));
                ASSERT_EQ(edge.chain.size(), 2u);
                EXPECT_EQ(edge.chain[0].switching_input, pin);
                EXPECT_EQ(edge.chain[1].switching_input, edge.chain[0].output);
                EXPECT_EQ(edge.chain[1].output, "X");
                output_stages.insert(edge.chain[1].stage);
            }
        }
    }
    EXPECT_EQ(output_stages.size(), 1u);
}

TEST(Recognise, Mux2iSelectDependsOnState) {
    auto cell = sample_cell("mux2i_1");
    auto found = arcs::find_arcs(cell);
    const arcs::Arc* arc = find_arc(found, "S", "Y", "combinational");
    ASSERT_NE(arc, nullptr);
    ASSERT_EQ(arc->states.size(), 2u);
    EXPECT_NE(arc->states[0].timing_sense, arc->states[1].timing_sense);

    // S reaches Y directly in one state and through its inverter in the other; the inverter is in
    // both chains, because its output gates the output stage either way
    std::set<std::string> last_inputs;
    for (const auto& state : arc->states) {
        std::map<std::string, int> values(state.side.begin(), state.side.end());
        for (const auto& edge : state.edges) {
            SCOPED_TRACE(state.when + " " + name(edge.input));
            ASSERT_EQ(edge.chain.size(), 2u);
            const auto& last = edge.chain.back();
            EXPECT_EQ(last.output, "Y");
            EXPECT_EQ(edge.chain.front().switching_input, "S");
            last_inputs.insert(last.switching_input);

            values["S"] = edge.input == RiseFall::rise ? 0 : 1;
            auto before = cell.simulate(row_of(cell, values));
            values["S"] = edge.input == RiseFall::rise ? 1 : 0;
            auto after = cell.simulate(row_of(cell, values));

            // Gates that change on the output stage's paths that turn on
            const auto& stage = cell.stages.at(last.stage);
            const auto& paths = last.network == Network::pullup ? stage.pullup.at("Y") : stage.pulldown.at("Y");
            std::set<std::string> switching;
            for (const auto& path : paths) {
                if (!cell.conducts(path, after) || cell.conducts(path, before)) continue;
                for (int group : path.groups) {
                    const std::string& gate = cell.groups[group].gate;
                    if (before.at(gate) != after.at(gate)) switching.insert(gate);
                }
            }
            EXPECT_EQ(switching, std::set<std::string>{last.switching_input});
        }
    }
    ASSERT_EQ(last_inputs.size(), 2u);
    EXPECT_TRUE(last_inputs.count("S"));
}

TEST(Recognise, Ebufn2EnableAndDisable) {
    auto cell = sample_cell("ebufn_2");
    auto found = arcs::find_arcs(cell);
    EXPECT_EQ(found.size(), 3u);

    const arcs::Arc* data = find_arc(found, "A", "Z", "combinational");
    ASSERT_NE(data, nullptr);
    ASSERT_EQ(data->states.size(), 1u);
    EXPECT_EQ(data->states[0].when, "!TE_B");
    EXPECT_EQ(data->states[0].timing_sense, TimingSense::positive_unate);

    const arcs::Arc* enable = find_arc(found, "TE_B", "Z", "three_state_enable");
    const arcs::Arc* disable = find_arc(found, "TE_B", "Z", "three_state_disable");
    ASSERT_NE(enable, nullptr);
    ASSERT_NE(disable, nullptr);
    EXPECT_EQ(find_arc(found, "TE_B", "Z", "combinational"), nullptr);
    ASSERT_EQ(enable->states.size(), 2u);
    ASSERT_EQ(disable->states.size(), 2u);
    for (const auto& state : enable->states) {
        EXPECT_EQ(state.timing_sense, TimingSense::negative_unate);
        ASSERT_EQ(state.edges.size(), 1u);
        EXPECT_EQ(state.edges[0].input, RiseFall::fall);
        EXPECT_EQ(state.edges[0].output, state.side.at(0).second ? RiseFall::rise : RiseFall::fall);
        EXPECT_EQ(state.edges[0].chain.back().output, "Z");
    }
    for (const auto& state : disable->states) {
        EXPECT_EQ(state.timing_sense, TimingSense::positive_unate);
        ASSERT_EQ(state.edges.size(), 1u);
        EXPECT_EQ(state.edges[0].input, RiseFall::rise);
        EXPECT_EQ(state.edges[0].output, state.side.at(0).second ? RiseFall::fall : RiseFall::rise);
    }
}

TEST(Recognise, BridgeInputInTheMiddle) {
    auto cell = logic::analyse_cell(netlist::read_subcircuit(case_path("netlists_logic/bridge.spice"), "bridge"));
    auto found = arcs::find_arcs(cell);
    const arcs::Arc* arc = find_arc(found, "E", "Y", "combinational");
    ASSERT_NE(arc, nullptr);
    ASSERT_FALSE(arc->states.empty());
    for (const auto& state : arc->states) {
        EXPECT_EQ(state.timing_sense, TimingSense::negative_unate);
        const auto& link = state.edges.at(0).chain.at(0);
        EXPECT_EQ(link.network, Network::pulldown);
        EXPECT_EQ(link.depth, 3);
        EXPECT_EQ(link.position, 2);
    }
}
