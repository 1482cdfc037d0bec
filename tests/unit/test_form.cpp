#include <gtest/gtest.h>

#include <map>

#include "csm/form.h"
#include "csm_fixtures.h"
#include "logic/cell_logic.h"
#include "util/error.h"

using namespace stackarc;
using namespace stackarc::csm;

// FORM RULE
TEST(FormRule, Nand4InputAIsSingleInBothEdgesAndDIsChain) {
    logic::CellLogic cell = sample_cell("nand4_2");
    const logic::Stage& stage = cell.stages.at(0);
    auto row = [&](int a, int b, int c, int d) { return cell.simulate(a | b << 1 | c << 2 | d << 3); };
    // A rising and falling with B, C and D high
    EXPECT_TRUE(joined_inner_nets(cell, stage, "Y", row(0, 1, 1, 1), row(1, 1, 1, 1)).empty());
    EXPECT_TRUE(joined_inner_nets(cell, stage, "Y", row(1, 1, 1, 1), row(0, 1, 1, 1)).empty());
    // D rising and falling with A, B and C high keeps the three inner nets on Y
    EXPECT_EQ(joined_inner_nets(cell, stage, "Y", row(1, 1, 1, 0), row(1, 1, 1, 1)).size(), 3u);
    EXPECT_EQ(joined_inner_nets(cell, stage, "Y", row(1, 1, 1, 1), row(1, 1, 1, 0)).size(), 3u);
    // B keeps only the net between A and B
    EXPECT_EQ(joined_inner_nets(cell, stage, "Y", row(1, 0, 1, 1), row(1, 1, 1, 1)),
              std::vector<std::string>{"a_471_47#"});
}

TEST(FormRule, InverterAndBufferStagesAreSingle) {
    logic::CellLogic inverter = sample_cell("inv_1");
    EXPECT_TRUE(joined_inner_nets(inverter, inverter.stages[0], "Y", inverter.simulate(0), inverter.simulate(1)).empty());
    logic::CellLogic buffer = sample_cell("buf_8");
    for (const auto& stage : buffer.stages)
        EXPECT_TRUE(joined_inner_nets(buffer, stage, stage.outputs[0], buffer.simulate(0), buffer.simulate(1)).empty());
}

// HELD GATES
// ebufn_2's output stage is gated by a_27_47# and a_214_47#, the outputs of the inverters on A and
// TE_B. Where one of them is no node of the model, the capacitance grids hold it at its rail.
TEST(HeldGates, InnerGatesOffTheModelAreHeldAtTheirRail) {
    logic::CellLogic cell = sample_cell("ebufn_2");
    const logic::Stage& output = cell.stages.at(2);
    auto row = [&](int a, int te_b) { return cell.simulate(a | te_b << 1); };

    // TE_B falling with A low and with A high: a_27_47# holds 1 and 0
    std::map<std::string, double> held = held_gates(cell, output, "a_214_47#", {"TE_B"}, {{"A", 0.0}}, row(0, 1), row(0, 0), 1.8);
    EXPECT_EQ(held, (std::map<std::string, double>{{"a_27_47#", 1.8}}));
    held = held_gates(cell, output, "TE_B", {"a_214_47#"}, {{"A", 1.8}}, row(1, 1), row(1, 0), 1.8);
    EXPECT_EQ(held, (std::map<std::string, double>{{"a_27_47#", 0.0}}));

    // A rising with TE_B low: a_214_47# holds 1
    held = held_gates(cell, output, "a_27_47#", {}, {{"TE_B", 0.0}}, row(0, 0), row(1, 0), 1.8);
    EXPECT_EQ(held, (std::map<std::string, double>{{"a_214_47#", 1.8}}));

    // a gate that changes is left out
    held = held_gates(cell, output, "a_214_47#", {}, {{"TE_B", 1.8}}, row(0, 1), row(1, 0), 1.8);
    EXPECT_TRUE(held.empty());

    // a gate without a level fails
    auto missing = row(0, 1);
    missing.erase("a_27_47#");
    EXPECT_THROW(held_gates(cell, output, "a_214_47#", {"TE_B"}, {{"A", 0.0}}, missing, row(0, 0), 1.8), RunError);

    // every gate of nand4_2 is a cell input
    logic::CellLogic nand = sample_cell("nand4_2");
    EXPECT_TRUE(held_gates(nand, nand.stages[0], "A", {}, {{"B", 1.8}, {"C", 1.8}, {"D", 1.8}}, nand.simulate(14), nand.simulate(15),
                           1.8)
                    .empty());
}

// The release runs hold the output of a disable edge at VDD/2, so its kept-net grid puts it there
// and takes its coupling to the kept nets from that grid. Any other output moves and keeps the grid
// over the input and itself for its own row.
TEST(KeptGrid, HeldOutputOfADisableEdge) {
    EXPECT_TRUE(output_held(TimingType::three_state_disable, "Z", "Z"));
    EXPECT_FALSE(output_held(TimingType::three_state_disable, "a_214_47#", "Z"));
    EXPECT_FALSE(output_held(TimingType::three_state_enable, "Z", "Z"));
    EXPECT_FALSE(output_held(TimingType::combinational, "Y", "Y"));

    const std::vector<std::string> kept{"a_320_309#", "a_392_47#"}, gates{"a_214_47#"};
    for (bool held : {false, true}) {
        // a kept net's row and a switching gate's coupling to a kept net, whether held or not
        EXPECT_TRUE(from_kept_grid("a_320_309#", "Z", kept, gates, "Z", held));
        EXPECT_TRUE(from_kept_grid("a_392_47#", "TE_B", kept, gates, "Z", held));
        EXPECT_TRUE(from_kept_grid("a_214_47#", "a_392_47#", kept, gates, "Z", held));
        // the output's own entry and its coupling to the input or a gate never
        EXPECT_FALSE(from_kept_grid("Z", "Z", kept, gates, "Z", held));
        EXPECT_FALSE(from_kept_grid("Z", "TE_B", kept, gates, "Z", held));
        EXPECT_FALSE(from_kept_grid("Z", "a_214_47#", kept, gates, "Z", held));
        EXPECT_FALSE(from_kept_grid("TE_B", "a_320_309#", kept, gates, "Z", held));
    }
    // the output's coupling to a kept net only where it is held
    EXPECT_TRUE(from_kept_grid("Z", "a_320_309#", kept, gates, "Z", true));
    EXPECT_FALSE(from_kept_grid("Z", "a_320_309#", kept, gates, "Z", false));
    EXPECT_FALSE(from_kept_grid("Z", "a_320_309#", {}, gates, "Z", true));
}
