#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <memory>
#include <set>
#include <string>

#include "liberty/reader.h"
#include "logic/cell_logic.h"
#include "logic/cell_logic_stages.h"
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

std::string faults_path() { return case_path("logic/faults.spice"); }

netlist::Subcircuit fault(const std::string& cell) { return netlist::read_subcircuit(faults_path(), cell); }

netlist::Subcircuit shape(const std::string& cell) { return netlist::read_subcircuit(case_path("logic/shapes.spice"), cell); }

netlist::Subcircuit sample_subcircuit(const std::string& cell) {
    std::string name = "sky130_fd_sc_hd__" + cell;
    return netlist::read_subcircuit(case_path("netlists/" + name + ".spice"), name);
}

// The analysis after its first steps, up to and including find_stages
logic::CellAnalysis stages_of(const netlist::Subcircuit& subcircuit) {
    logic::CellAnalysis analysis = logic::start_analysis(subcircuit);
    analysis.cell.groups = logic::merge_parallel(subcircuit);
    logic::find_stages(analysis);
    return analysis;
}

// The analysis with every step up to and including order_stages
logic::CellAnalysis ordered(const netlist::Subcircuit& subcircuit) {
    logic::CellAnalysis analysis = stages_of(subcircuit);
    logic::find_pins(analysis);
    logic::connect_stages(analysis);
    logic::order_stages(analysis);
    return analysis;
}

template <typename Step>
std::string input_error_of(Step step) {
    try {
        step();
    } catch (const InputError& error) {
        return error.what();
    }
    return "";
}

const logic::Stage& stage_on(const logic::CellAnalysis& analysis, const std::string& net) {
    return analysis.stages.at(analysis.stage_of_net.at(net));
}

netlist::Transistor finger(const std::string& name, netlist::Polarity polarity, const std::string& drain,
                           const std::string& gate, const std::string& source, double width, int multiplier) {
    netlist::Transistor fet;
    fet.name = name;
    fet.polarity = polarity;
    fet.drain = drain;
    fet.gate = gate;
    fet.source = source;
    fet.bulk = polarity == netlist::Polarity::nmos ? "VNB" : "VPB";
    fet.width = width;
    fet.length = 0.15;
    fet.multiplier = multiplier;
    return fet;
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

// STEPS
TEST(CellLogic, StartNeedsEveryRail) {
    netlist::Subcircuit inverter = sample_subcircuit("inv_1");
    logic::CellAnalysis analysis = logic::start_analysis(inverter);
    EXPECT_EQ(analysis.cell.cell, "sky130_fd_sc_hd__inv_1");
    EXPECT_EQ(analysis.cell.file, inverter.file);
    EXPECT_EQ(analysis.cell.line, inverter.line);
    EXPECT_EQ(analysis.cell.ports, inverter.ports);
    EXPECT_TRUE(analysis.cell.groups.empty());

    EXPECT_EQ(input_error_of([] { logic::start_analysis(fault("no_nwell")); }),
              faults_path() + ":4: subcircuit 'no_nwell' has no port VPB");
}

TEST(CellLogic, MergeParallelJoinsFingersInEitherDirection) {
    using netlist::Polarity;
    netlist::Subcircuit subcircuit;
    subcircuit.transistors = {finger("X0", Polarity::nmos, "Y", "A", "n1", 0.65, 1),
                              finger("X1", Polarity::nmos, "n1", "A", "Y", 0.65, 2),
                              finger("X2", Polarity::nmos, "Y", "B", "n1", 0.42, 1),
                              finger("X3", Polarity::pmos, "Y", "A", "n1", 1.0, 1)};
    auto groups = logic::merge_parallel(subcircuit);
    ASSERT_EQ(groups.size(), 3u);
    EXPECT_EQ(groups[0].names, (std::vector<std::string>{"X0", "X1"}));
    EXPECT_EQ(groups[0].devices, 3);
    EXPECT_NEAR(groups[0].width, 1.95, 1e-12);
    EXPECT_EQ(groups[0].first, "Y");
    EXPECT_EQ(groups[0].second, "n1");
    EXPECT_EQ(groups[1].gate, "B");
    EXPECT_EQ(groups[1].devices, 1);
    EXPECT_EQ(groups[2].polarity, Polarity::pmos);
    EXPECT_EQ(groups[2].names, (std::vector<std::string>{"X3"}));
}

TEST(CellLogic, FindStagesLeavesRailOnlyDevicesOut) {
    logic::CellAnalysis decap = stages_of(shape("decap"));
    EXPECT_EQ(decap.cell.groups.size(), 4u);
    ASSERT_EQ(decap.stages.size(), 1u);
    EXPECT_EQ(decap.stages[0].nets, (std::vector<std::string>{"Y"}));
    EXPECT_EQ(decap.stages[0].groups, (std::vector<int>{0, 1}));
    EXPECT_EQ(decap.gate_users.size(), 1u);
    EXPECT_TRUE(decap.gate_users.count("A"));

    logic::CellAnalysis enable = stages_of(sample_subcircuit("ebufn_2"));
    ASSERT_EQ(enable.stages.size(), 3u);
    const logic::Stage& output = stage_on(enable, "Z");
    EXPECT_EQ(output.nets, (std::vector<std::string>{"Z", "a_320_309#", "a_392_47#"}));
    EXPECT_EQ(output.nmos, 2);
    EXPECT_EQ(output.pmos, 2);
    EXPECT_EQ(enable.gate_users.at("TE_B").size(), 2u);
    EXPECT_EQ(enable.gate_users.at("A"), std::set<int>{enable.stage_of_net.at("a_27_47#")});
}

TEST(CellLogic, FindPinsSplitsInputsFromOutputs) {
    logic::CellAnalysis enable = stages_of(sample_subcircuit("ebufn_2"));
    logic::find_pins(enable);
    EXPECT_EQ(enable.cell.inputs, (std::vector<std::string>{"A", "TE_B"}));
    EXPECT_EQ(enable.output_ports, (std::vector<std::string>{"Z"}));

    logic::CellAnalysis pair = stages_of(shape("pair_yx"));
    logic::find_pins(pair);
    EXPECT_EQ(pair.output_ports, (std::vector<std::string>{"Y", "X"}));

    logic::CellAnalysis six = stages_of(shape("six_inputs"));
    logic::find_pins(six);
    EXPECT_EQ(six.cell.inputs.size(), 6u);
    EXPECT_EQ(input_error_of([] {
                  logic::CellAnalysis seven = stages_of(fault("seven_inputs"));
                  logic::find_pins(seven);
              }),
              faults_path() + ":17: cell has 7 inputs, at most 6 are supported");
    EXPECT_EQ(input_error_of([] {
                  logic::CellAnalysis bulk = stages_of(fault("bulk_port"));
                  logic::find_pins(bulk);
              }),
              faults_path() + ":10: port 'B' reaches neither a gate nor a channel");
}

TEST(CellLogic, ConnectStagesListsPinsInPortOrder) {
    logic::CellAnalysis enable = stages_of(sample_subcircuit("ebufn_2"));
    logic::find_pins(enable);
    logic::connect_stages(enable);
    const logic::Stage& output = stage_on(enable, "Z");
    EXPECT_EQ(output.inputs, (std::vector<std::string>{"TE_B", "a_214_47#", "a_27_47#"}));
    EXPECT_EQ(output.outputs, (std::vector<std::string>{"Z"}));
    EXPECT_EQ(stage_on(enable, "a_27_47#").inputs, (std::vector<std::string>{"A"}));
    EXPECT_EQ(stage_on(enable, "a_27_47#").outputs, (std::vector<std::string>{"a_27_47#"}));

    logic::CellAnalysis mux = stages_of(sample_subcircuit("mux2i_1"));
    logic::find_pins(mux);
    logic::connect_stages(mux);
    EXPECT_EQ(stage_on(mux, "Y").inputs, (std::vector<std::string>{"A0", "A1", "S", "a_283_205#"}));
    EXPECT_EQ(stage_on(mux, "Y").outputs, (std::vector<std::string>{"Y"}));

    EXPECT_EQ(input_error_of([] {
                  logic::CellAnalysis undriven = stages_of(fault("undriven_gate"));
                  logic::find_pins(undriven);
                  logic::connect_stages(undriven);
              }),
              faults_path() + ":35: gate net 'n1' has no driver");
}

TEST(CellLogic, OrderStagesByLevelThenOutputPort) {
    for (const std::string name : {"chain_output_first", "chain_input_first"}) {
        SCOPED_TRACE(name);
        logic::CellAnalysis chain = ordered(shape(name));
        EXPECT_TRUE(chain.stages.empty());
        ASSERT_EQ(chain.cell.stages.size(), 2u);
        EXPECT_EQ(chain.cell.stages[0].inputs, (std::vector<std::string>{"A"}));
        EXPECT_EQ(chain.cell.stages[1].outputs, (std::vector<std::string>{"Z"}));
        EXPECT_EQ(chain.cell.stages[1].id, 1);
        EXPECT_EQ(chain.cell.driver.at("Z"), 1);
    }
    logic::CellAnalysis pair = ordered(shape("pair_xy"));
    ASSERT_EQ(pair.cell.stages.size(), 2u);
    EXPECT_EQ(pair.cell.stages[0].outputs, (std::vector<std::string>{"X"}));
    EXPECT_EQ(pair.cell.driver.at("Y"), 1);
    pair = ordered(shape("pair_yx"));
    ASSERT_EQ(pair.cell.stages.size(), 2u);
    EXPECT_EQ(pair.cell.stages[0].outputs, (std::vector<std::string>{"Y"}));
    EXPECT_EQ(pair.cell.driver.at("X"), 1);

    EXPECT_EQ(input_error_of([] { ordered(fault("dead_stage")); }),
              faults_path() + ":43: devices on nets n1 drive no gate and no port");
    std::string loop = input_error_of([] { ordered(netlist::read_subcircuit(case_path("netlists_bad/loop.spice"), "loop")); });
    EXPECT_EQ(loop.rfind(case_path("netlists_bad/loop.spice") + ":3: stages on nets ", 0), 0u) << loop;
    EXPECT_NE(loop.find("form a loop (sequential, not supported)"), std::string::npos) << loop;
}

TEST(CellLogic, ConductionPathsRunToTheirOwnRail) {
    logic::CellAnalysis six = ordered(shape("six_inputs"));
    logic::find_conduction_paths(six.cell);
    const logic::Stage& stage = six.cell.stages.at(0);
    ASSERT_EQ(stage.pullup.at("Y").size(), 6u);
    ASSERT_EQ(stage.pulldown.at("Y").size(), 1u);
    EXPECT_EQ(stage.pulldown.at("Y")[0].groups.size(), 6u);
    for (const auto& path : stage.pullup.at("Y")) {
        ASSERT_EQ(path.groups.size(), 1u);
        EXPECT_EQ(six.cell.groups[path.groups[0]].polarity, netlist::Polarity::pmos);
    }
    for (int group : stage.pulldown.at("Y")[0].groups) EXPECT_EQ(six.cell.groups[group].polarity, netlist::Polarity::nmos);

    logic::CellAnalysis enable = ordered(sample_subcircuit("ebufn_2"));
    logic::find_conduction_paths(enable.cell);
    const logic::Stage& output = enable.cell.stages.at(2);
    ASSERT_EQ(output.pullup.at("Z").size(), 1u);
    ASSERT_EQ(output.pulldown.at("Z").size(), 1u);
    EXPECT_EQ(output.pullup.at("Z")[0].groups.size(), 2u);
    EXPECT_EQ(output.pulldown.at("Z")[0].groups.size(), 2u);
}

TEST(CellLogic, FunctionsWithAndWithoutThreeState) {
    logic::CellAnalysis enable = ordered(sample_subcircuit("ebufn_2"));
    logic::find_conduction_paths(enable.cell);
    logic::find_functions(enable.cell, enable.output_ports);
    ASSERT_EQ(enable.cell.outputs.size(), 1u);
    EXPECT_EQ(enable.cell.outputs[0].function, "A");
    EXPECT_EQ(enable.cell.outputs[0].three_state, "TE_B");
    EXPECT_EQ(enable.cell.outputs[0].truth_table, "01ZZ");

    logic::CellAnalysis pair = ordered(shape("pair_yx"));
    logic::find_conduction_paths(pair.cell);
    logic::find_functions(pair.cell, pair.output_ports);
    ASSERT_EQ(pair.cell.outputs.size(), 2u);
    EXPECT_EQ(pair.cell.outputs[0].pin, "Y");
    EXPECT_EQ(pair.cell.outputs[0].function, "!B");
    EXPECT_EQ(pair.cell.outputs[1].function, "!A");
    EXPECT_EQ(pair.cell.outputs[1].three_state, "");

    EXPECT_EQ(input_error_of([] {
                  logic::CellAnalysis floating = ordered(fault("floating_gate"));
                  logic::find_conduction_paths(floating.cell);
                  logic::find_functions(floating.cell, floating.output_ports);
              }),
              faults_path() + ":51: net 'n1' floats for A=0 and drives a gate of stage 1; dynamic nodes are not supported");
}
