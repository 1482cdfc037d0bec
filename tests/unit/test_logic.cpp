#include <gtest/gtest.h>

#include <string>

#include "logic/cell_logic.h"
#include "logic/expression.h"
#include "logic/sum_of_products.h"
#include "netlist/spice_reader.h"
#include "util/error.h"

using namespace stackarc;
using logic::parse_expression;
using logic::truth_mask;

namespace {

std::string case_path(const std::string& relative) { return std::string(STACKARC_SOURCE_DIR) + "/tests/cases/" + relative; }

logic::CellLogic sample_cell(const std::string& cell) {
    std::string name = "sky130_fd_sc_hd__" + cell;
    return logic::analyse_cell(netlist::read_subcircuit(case_path("netlists/" + name + ".spice"), name));
}

uint64_t mask_of(const std::string& text, const std::vector<std::string>& inputs) {
    return truth_mask(parse_expression(text), inputs);
}

}  // namespace

// EXPRESSIONS
TEST(Expression, OperatorsAndPrecedence) {
    std::vector<std::string> ab{"A", "B"};
    EXPECT_EQ(mask_of("A", ab), 0b1010u);
    EXPECT_EQ(mask_of("!A", ab), 0b0101u);
    EXPECT_EQ(mask_of("A'", ab), 0b0101u);
    EXPECT_EQ(mask_of("A&B", ab), 0b1000u);
    EXPECT_EQ(mask_of("A*B", ab), 0b1000u);
    EXPECT_EQ(mask_of("A B", ab), 0b1000u);
    EXPECT_EQ(mask_of("A(B)", ab), 0b1000u);
    EXPECT_EQ(mask_of("A|B", ab), 0b1110u);
    EXPECT_EQ(mask_of("A+B", ab), 0b1110u);
    EXPECT_EQ(mask_of("A^B", ab), 0b0110u);
    EXPECT_EQ(mask_of("(A+B)'", ab), 0b0001u);
    EXPECT_EQ(mask_of("!(A&B)", ab), 0b0111u);
    EXPECT_EQ(mask_of("1", ab), 0b1111u);
    EXPECT_EQ(mask_of("0", ab), 0u);

    // AND binds tighter than OR, and XOR tighter than AND
    std::vector<std::string> abc{"A", "B", "C"};
    EXPECT_EQ(mask_of("A | B & C", abc), mask_of("A | (B & C)", abc));
    EXPECT_NE(mask_of("A | B & C", abc), mask_of("(A | B) & C", abc));
    EXPECT_EQ(mask_of("A & B ^ C", abc), mask_of("A & (B ^ C)", abc));
    EXPECT_NE(mask_of("A & B ^ C", abc), mask_of("(A & B) ^ C", abc));
    EXPECT_EQ(mask_of("!A B + C", abc), mask_of("(!A&B)|C", abc));
}

TEST(Expression, KitFunctionStrings) {
    std::vector<std::string> pins{"A1", "A2", "A3", "B1", "C1"};
    auto kit = mask_of("(!A1&!A2&!A3) | (!B1) | (!C1)", pins);
    EXPECT_EQ(kit, mask_of("!((A1|A2|A3)&B1&C1)", pins));
    EXPECT_EQ(parse_expression("(!VPWR + VGND)").variables(), (std::vector<std::string>{"VGND", "VPWR"}));
    EXPECT_EQ(mask_of("D[0] & D[1]", {"D[0]", "D[1]"}), 0b1000u);
}

TEST(Expression, MissingOrGarbledFails) {
    for (const std::string text :
         {"", "   ", "A &", "& A", "A | | B", "(A", "A)", "()", "A $ B", "!", "2A", "A | 'B", "\"A\"", "D[0"}) {
        EXPECT_THROW(parse_expression(text), logic::ExpressionError) << "accepted \"" << text << "\"";
    }
}

TEST(Expression, UnknownVariableFails) {
    auto expression = parse_expression("A & C");
    EXPECT_THROW(truth_mask(expression, {"A", "B"}), logic::ExpressionError);
}

// SUM OF PRODUCTS
TEST(SumOfProducts, MinimalCoverUsesDontCares) {
    // ebufn_2 over (A, TE_B): 1 at A=1 TE_B=0, floating where TE_B=1
    EXPECT_EQ(logic::liberty_function(0b0010, 0b1100, {"A", "TE_B"}), "A");
    EXPECT_EQ(logic::liberty_function(0b1100, 0, {"A", "TE_B"}), "TE_B");
}

TEST(SumOfProducts, FunctionsReadBackEqual) {
    std::vector<std::string> pins{"A", "B", "C", "D"};
    for (const std::string text : {"!A | !B | !C | !D", "(A&B) | (C&D)", "A^B^C", "(A|B)&(C|D)", "!A&!B&C",
                                   "(A&!B&C) | (!A&B&!D) | (B&C&D)"}) {
        uint64_t mask = mask_of(text, pins);
        std::string written = logic::liberty_function(mask, 0, pins);
        EXPECT_EQ(mask_of(written, pins), mask) << text << " written as " << written;
    }
    EXPECT_EQ(logic::liberty_function(0, 0, pins), "0");
    EXPECT_EQ(logic::liberty_function(0xffff, 0, pins), "1");
    EXPECT_EQ(logic::liberty_function(mask_of("!A | !B | !C | !D", pins), 0, pins), "!A | !B | !C | !D");
}

TEST(SumOfProducts, SharedLiteralIsFactored) {
    std::vector<std::string> pins{"A1", "A2", "B1"};
    EXPECT_EQ(logic::liberty_function(mask_of("!((A1&A2)|B1)", pins), 0, pins), "(!A1 | !A2)&!B1");
}

TEST(SumOfProducts, CoverPrefersFewerCubes) {
    auto cover = logic::minimal_cover(truth_mask(parse_expression("(A&B) | (!A&C) | (B&C)"), {"A", "B", "C"}), 0, 3);
    EXPECT_EQ(cover.size(), 2u);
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
