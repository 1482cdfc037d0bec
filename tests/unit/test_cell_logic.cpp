#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <memory>
#include <set>
#include <string>

#include "liberty/reader.h"
#include "logic/cell_logic.h"
#include "logic/expression.h"
#include "logic/sum_of_products.h"
#include "netlist/spice_reader.h"
#include "util/error.h"

using namespace stackarc;
using logic::parse_expression;
using logic::truth_mask;

namespace {

const std::vector<std::string> kSampleCells = {"nand4_2", "a2bb2o_1", "mux2i_1", "o311ai_1", "ebufn_2", "buf_8", "inv_1"};

std::string case_path(const std::string& relative) { return std::string(STACKARC_SOURCE_DIR) + "/tests/cases/" + relative; }

logic::CellLogic sample_cell(const std::string& cell) {
    std::string name = "sky130_fd_sc_hd__" + cell;
    return logic::analyse_cell(netlist::read_subcircuit(case_path("netlists/" + name + ".spice"), name));
}

uint64_t mask_of(const std::string& text, const std::vector<std::string>& inputs) {
    return truth_mask(parse_expression(text), inputs);
}

// The kit's tt library, read once; null with the reason when it cannot be read
const liberty::LibertyGroup* kit_library(std::string& problem) {
    static std::unique_ptr<liberty::LibertyGroup> root;
    static std::string failure;
    static bool tried = false;
    if (!tried) {
        tried = true;
        const char* pdk_root = std::getenv("PDK_ROOT");
        if (!pdk_root || !*pdk_root) {
            failure = "PDK_ROOT is not set, so the kit's Liberty cannot be read";
        } else {
            std::string path = std::string(pdk_root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
            if (!std::filesystem::exists(path)) {
                failure = path + " does not exist";
            } else {
                try {
                    root = std::make_unique<liberty::LibertyGroup>(liberty::read_liberty_file(path));
                } catch (const std::exception& error) {
                    failure = error.what();
                }
            }
        }
    }
    problem = failure;
    if (!root) return nullptr;
    auto libraries = root->children("library");
    if (libraries.empty()) {
        problem = "the kit's Liberty holds no library group";
        return nullptr;
    }
    return libraries[0];
}

}  // namespace

// FUNCTIONS AGAINST THE KIT
TEST(Recognise, FunctionsEqualKitLiberty) {
    std::string problem;
    const liberty::LibertyGroup* library = kit_library(problem);
    ASSERT_NE(library, nullptr) << problem;

    for (const auto& name : kSampleCells) {
        SCOPED_TRACE(name);
        auto cell = sample_cell(name);
        const liberty::LibertyGroup* kit_cell = library->child("cell", "sky130_fd_sc_hd__" + name);
        ASSERT_NE(kit_cell, nullptr);

        std::set<std::string> kit_inputs, kit_outputs;
        for (const auto* pin : kit_cell->children("pin")) {
            const std::string* direction = pin->attribute("direction");
            ASSERT_NE(direction, nullptr);
            (*direction == "input" ? kit_inputs : kit_outputs).insert(pin->args.at(0));
        }
        EXPECT_EQ(std::set<std::string>(cell.inputs.begin(), cell.inputs.end()), kit_inputs);
        ASSERT_EQ(cell.outputs.size(), kit_outputs.size());

        size_t rows = size_t(1) << cell.inputs.size();
        for (const auto& output : cell.outputs) {
            SCOPED_TRACE(output.pin);
            const liberty::LibertyGroup* kit_pin = kit_cell->child("pin", output.pin);
            ASSERT_NE(kit_pin, nullptr);
            ASSERT_NE(kit_pin->attribute("function"), nullptr);
            uint64_t kit_function = logic::truth_mask(logic::parse_expression(*kit_pin->attribute("function")), cell.inputs);
            uint64_t kit_floating = 0;
            if (kit_pin->attribute("three_state"))
                kit_floating = logic::truth_mask(logic::parse_expression(*kit_pin->attribute("three_state")), cell.inputs);

            uint64_t our_function = logic::truth_mask(logic::parse_expression(output.function), cell.inputs);
            uint64_t our_floating = 0;
            if (!output.three_state.empty())
                our_floating = logic::truth_mask(logic::parse_expression(output.three_state), cell.inputs);

            uint64_t all = rows == 64 ? ~uint64_t(0) : (uint64_t(1) << rows) - 1;
            EXPECT_EQ(our_floating, kit_floating) << output.three_state;
            EXPECT_EQ(our_function & ~kit_floating & all, kit_function & ~kit_floating & all) << output.function;

            // The written strings must also say what the truth table says
            for (size_t row = 0; row < rows; ++row) {
                char level = output.truth_table[row];
                EXPECT_EQ(level == 'Z', bool((our_floating >> row) & 1)) << "row " << row;
                if (level != 'Z') {
                    EXPECT_EQ(level == '1', bool((our_function >> row) & 1)) << "row " << row;
                }
            }
        }
    }
}

// STAGES
TEST(CellLogic, Nand4MergesFingersIntoOneStage) {
    auto cell = sample_cell("nand4_2");
    EXPECT_EQ(cell.inputs, (std::vector<std::string>{"A", "B", "C", "D"}));
    ASSERT_EQ(cell.stages.size(), 1u);
    EXPECT_EQ(cell.stages[0].nmos, 4);
    EXPECT_EQ(cell.stages[0].pmos, 4);
    EXPECT_EQ(cell.groups.size(), 8u);
    for (const auto& group : cell.groups) EXPECT_EQ(group.devices, 2) << group.gate;

    ASSERT_EQ(cell.stages[0].pulldown.at("Y").size(), 1u);
    EXPECT_EQ(cell.stages[0].pulldown.at("Y")[0].groups.size(), 4u);
    EXPECT_EQ(cell.stages[0].pullup.at("Y").size(), 4u);
}

TEST(CellLogic, StageCountsAndOrder) {
    EXPECT_EQ(sample_cell("inv_1").stages.size(), 1u);
    EXPECT_EQ(sample_cell("o311ai_1").stages.size(), 1u);
    EXPECT_EQ(sample_cell("mux2i_1").stages.size(), 2u);

    auto buffer = sample_cell("buf_8");
    ASSERT_EQ(buffer.stages.size(), 2u);
    EXPECT_EQ(buffer.stages[0].inputs, (std::vector<std::string>{"A"}));
    EXPECT_EQ(buffer.stages[1].outputs, (std::vector<std::string>{"X"}));
    EXPECT_EQ(buffer.groups.size(), 4u);

    auto enable = sample_cell("ebufn_2");
    ASSERT_EQ(enable.stages.size(), 3u);
    EXPECT_EQ(enable.stages[2].outputs, (std::vector<std::string>{"Z"}));
    EXPECT_EQ(enable.stages[2].inputs.size(), 3u);

    auto a2bb2o = sample_cell("a2bb2o_1");
    ASSERT_EQ(a2bb2o.stages.size(), 3u);
    EXPECT_EQ(a2bb2o.stages[0].inputs, (std::vector<std::string>{"A1_N", "A2_N"}));
}

TEST(CellLogic, TruthTableRowOrder) {
    // row r holds input k at (r >> k) & 1, so A is the fastest-changing column
    auto cell = sample_cell("mux2i_1");
    ASSERT_EQ(cell.outputs.size(), 1u);
    std::string expected;
    for (int row = 0; row < 8; ++row) {
        int a0 = row & 1, a1 = (row >> 1) & 1, s = (row >> 2) & 1;
        expected += (s ? !a1 : !a0) ? '1' : '0';
    }
    EXPECT_EQ(cell.outputs[0].truth_table, expected);
    EXPECT_EQ(sample_cell("ebufn_2").outputs[0].truth_table, "01ZZ");
}

// A bridge: pull-down paths A-C, B-D, A-E-D and B-E-C share E, so no series-parallel form holds them
TEST(CellLogic, BridgePathsAreEnumerated) {
    auto cell = logic::analyse_cell(netlist::read_subcircuit(case_path("netlists_logic/bridge.spice"), "bridge"));
    std::vector<std::string> pins{"A", "B", "C", "D", "E"};
    EXPECT_EQ(cell.inputs, pins);
    ASSERT_EQ(cell.stages.size(), 1u);
    EXPECT_EQ(cell.stages[0].pulldown.at("Y").size(), 4u);
    EXPECT_EQ(cell.stages[0].pullup.at("Y").size(), 4u);

    uint64_t down = mask_of("(A&C) | (B&D) | (A&E&D) | (B&E&C)", pins);
    ASSERT_EQ(cell.outputs.size(), 1u);
    EXPECT_EQ(mask_of(cell.outputs[0].function, pins), ~down & 0xffffffffu) << cell.outputs[0].function;
    EXPECT_EQ(cell.outputs[0].three_state, "");
}
