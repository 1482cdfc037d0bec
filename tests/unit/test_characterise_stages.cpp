#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include <nlohmann/json.hpp>

#include "nldm/characterise_stages.h"
#include "spice/runner.h"
#include "spice_fixtures.h"
#include "test_folder.h"
#include "util/error.h"
#include "util/files.h"

using namespace stackarc;
using stackarc::test::test_folder;
using nlohmann::json;
namespace fs = std::filesystem;

namespace {

const std::string kSource = STACKARC_SOURCE_DIR;
const std::string kHeldArcs = kSource + "/tests/cases/characterise/nand4_2_held_b.arcs.json";

CharacteriseContext context_of(const json& arcs) {
    CharacteriseContext context;
    context.arcs_path = "arcs.json";
    context.arcs = arcs;
    context.setup = test::rail_setup(test::kNand4, test::kNand4Ports);
    context.setup.netlist = "nand4_2.spice";
    context.setup.model_file = "tt.spice";
    context.grid = read_config(kSource + "/config/sky130hd.toml").grid;
    context.base_slews = geometric_axis(context.grid.slew_min_ns, context.grid.slew_max_ns, context.grid.base_points);
    return context;
}

// One arc A to Y whose states each have one falling output edge on a 1 by 2 grid
json two_state_arc(const std::string& type = "combinational") {
    return json::parse(R"({"arcs": [{"related_pin": "A", "pin": "Y", "timing_type": ")" + type + R"(", "states": [
        {"side": {"B": 1}, "when": "B", "sdf_cond": "B == 1'b1", "timing_sense": "negative_unate",
         "edges": [{"input": "rise", "output": "fall"}]},
        {"side": {"B": 0}, "when": "!B", "sdf_cond": "B == 1'b0", "timing_sense": "negative_unate",
         "edges": [{"input": "rise", "output": "fall"}]}]}]})");
}

// Plans the tables of two_state_arc and gives state s the delays (d0, d1) at the two loads
CharacteriseContext merged_context(const json& arcs, double state_0_d0, double state_0_d1, double state_1_d0, double state_1_d1) {
    CharacteriseContext context = context_of(arcs);
    plan_tables(context);
    PinPairEdge& pair_edge = context.pair_edges.at(0);
    pair_edge.slews = {0.1};
    pair_edge.loads = {0.01, 0.05};
    pair_edge.rounds = 2;
    pair_edge.worst_excess = 0.5;
    const double delays[2][2] = {{state_0_d0, state_0_d1}, {state_1_d0, state_1_d1}};
    for (size_t s = 0; s < 2; ++s)
        for (size_t j = 0; j < 2; ++j)
            context.results[s].points[{0.1, pair_edge.loads[j]}] = {delays[s][j], 0.1 * (s + 1) + j};
    return context;
}

}  // namespace

// ARCS
TEST(CharacteriseStages, CellAreaMissingOrGarbledFails) {
    fs::path folder = test_folder("stages_area");
    fs::copy_file(kSource + "/tests/cases/netlists/sky130_fd_sc_hd__nand4_2.spice", folder / "nand4_2.spice");
    json arcs = json::parse(read_text(kHeldArcs));
    arcs["netlist"] = (folder / "nand4_2.spice").string();
    std::ofstream(folder / "arcs.json") << arcs.dump();
    CharacteriseOptions options;
    options.arcs = (folder / "arcs.json").string();
    options.config = kSource + "/config/sky130hd.toml";
    Corner corner{"tt", "tt", 1.8, 25, ""};

    CharacteriseContext absent;
    try {
        read_cell_inputs(absent, options, corner);
        FAIL() << "a cell without its area was read";
    } catch (const InputError& error) {
        EXPECT_EQ(error.file(), (folder / "nand4_2.json").string());
    }
    std::ofstream(folder / "nand4_2.json") << "{\"area_um2\": ";
    CharacteriseContext garbled;
    EXPECT_THROW(read_cell_inputs(garbled, options, corner), InputError);

    std::ofstream(folder / "nand4_2.json") << "{\"area_um2\": 11.26}";
    CharacteriseContext context;
    read_cell_inputs(context, options, corner);
    EXPECT_DOUBLE_EQ(context.area_um2, 11.26);
    EXPECT_EQ(context.setup.cell, "sky130_fd_sc_hd__nand4_2");
    EXPECT_EQ(context.setup.ports.size(), 9u);
    EXPECT_EQ(context.setup.template_dir, kSource + "/templates");
    EXPECT_EQ(context.setup.corner.name, "tt");
}

// DRIVER-OFF CAPACITANCE
TEST(CharacteriseStages, FloatingStatesOfTheTruthTable) {
    CharacteriseContext context = context_of(json::parse(R"({"truth_table": {"Z": "01ZZ"}})"));
    auto states = floating_states(context, {"A", "TE_B"}, "Z");
    ASSERT_EQ(states.size(), 2u);
    EXPECT_EQ(states.at(2), (std::map<std::string, int>{{"A", 0}, {"TE_B", 1}}));
    EXPECT_EQ(states.at(3), (std::map<std::string, int>{{"A", 1}, {"TE_B", 1}}));

    for (const char* table : {"01Z", "0110"}) {
        context.arcs["truth_table"]["Z"] = table;
        EXPECT_THROW(floating_states(context, {"A", "TE_B"}, "Z"), InputError) << table;
    }
    EXPECT_ANY_THROW(floating_states(context, {"A", "TE_B"}, "Y"));
}

// A deck that echoes its charges gives a capacitance; one without a result line stops the run
// and is kept
TEST(CharacteriseStages, ChargeDeckWithoutAResultStopsTheRun) {
    fs::path folder = test_folder("stages_charge");
    CharacteriseContext context = context_of(json::object());
    Runner runner((folder / "runs").string(), (folder / "cache").string(), 1);
    context.runner = &runner;
    context.failed_dir = folder / "failed";

    const std::string circuit = "V1 a 0 1\nR1 a 0 1k\n.control\nop\n";
    Deck echoed{"capacitance_A_0", "* charge\n" + circuit + "echo \"@point 0 -9e-15 7.2e-15\"\n.endc\n.end\n", {}};
    auto capacitances = run_charge_decks(context, {echoed}, {"capacitance of A"}, "charge");
    ASSERT_EQ(capacitances.size(), 1u);
    EXPECT_NEAR(capacitances[0].first, 0.005, 1e-12);
    EXPECT_NEAR(capacitances[0].second, 0.004, 1e-12);

    Deck silent{"capacitance_B_0", "* no result\n" + circuit + ".endc\n.end\n", {}};
    try {
        run_charge_decks(context, {echoed, silent}, {"capacitance of A", "capacitance of B"}, "charge");
        FAIL() << "a deck without a result was taken";
    } catch (const RunError& error) {
        std::string message = error.what();
        EXPECT_EQ(message.rfind("sky130_fd_sc_hd__nand4_2: capacitance of B failed (no result line)", 0), 0u) << message;
        EXPECT_NE(message.find("run kept in " + (folder / "failed" / "capacitance_B_0").string()), std::string::npos) << message;
    }
    EXPECT_TRUE(fs::exists(folder / "failed" / "capacitance_B_0" / "deck.sp"));
}

// STATE-EDGE TABLES
TEST(CharacteriseStages, PlanTablesOneForEachStateAndEdge) {
    CharacteriseContext context = context_of(json::parse(read_text(kHeldArcs)));
    plan_tables(context);
    ASSERT_EQ(context.tables.size(), 4u);
    ASSERT_EQ(context.pair_edges.size(), 4u);
    EXPECT_EQ(context.results.size(), 4u);
    EXPECT_EQ(context.tables[0].label, "A->Y/B&C&D/rise");
    EXPECT_EQ(context.tables[0].output_edge, RiseFall::fall);
    EXPECT_EQ(context.tables[3].label, "B->Y/!A&C&D/fall");
    EXPECT_EQ(context.tables[3].side.at("A"), 0);
    EXPECT_DOUBLE_EQ(context.tables[3].output_start_v, -1);
    EXPECT_EQ(context.pair_edges[2].arc, 1u);
    EXPECT_EQ(context.pair_edges[2].input_edge, RiseFall::rise);
    EXPECT_EQ(context.pair_edges[2].tables, std::vector<size_t>{2});
}

TEST(CharacteriseStages, EnabledOutputStartsFromTheOtherRail) {
    json arcs = two_state_arc("three_state_enable");
    arcs["arcs"][0]["states"][1]["when"] = nullptr;
    arcs["arcs"][0]["states"][1]["edges"][0]["output"] = "rise";
    CharacteriseContext context = context_of(arcs);
    plan_tables(context);
    ASSERT_EQ(context.pair_edges.size(), 1u);
    EXPECT_EQ(context.pair_edges[0].tables, (std::vector<size_t>{0, 1}));
    EXPECT_DOUBLE_EQ(context.tables[0].output_start_v, 1.8);
    EXPECT_DOUBLE_EQ(context.tables[1].output_start_v, 0.0);
    EXPECT_EQ(context.tables[1].label, "A->Y/always/rise");

    arcs["arcs"][0]["states"][0]["edges"][0].erase("output");
    CharacteriseContext garbled = context_of(arcs);
    EXPECT_THROW(plan_tables(garbled), json::exception);
}

// TIMING GROUPS
TEST(MergeStates, ConditionalArcsAndTheSlowestStateInBothOrders) {
    for (bool swapped : {false, true}) {
        SCOPED_TRACE(swapped ? "swapped" : "given");
        CharacteriseContext context = swapped ? merged_context(two_state_arc(), 0.2, 0.4, 0.3, 0.1)
                                              : merged_context(two_state_arc(), 0.3, 0.1, 0.2, 0.4);
        merge_states(context);
        ASSERT_EQ(context.timing.size(), 3u);
        EXPECT_EQ(context.timing[0].at("when"), "B");
        EXPECT_EQ(context.timing[1].at("when"), "!B");
        EXPECT_TRUE(context.timing[2].at("when").is_null());
        EXPECT_EQ(context.timing[2].at("timing_sense"), "negative_unate");
        const json& merged = context.timing[2].at("cell_fall").at("values");
        EXPECT_DOUBLE_EQ(merged[0][0].get<double>(), 0.3);
        EXPECT_DOUBLE_EQ(merged[0][1].get<double>(), 0.4);
        // the transition of the slowest state goes with its delay
        EXPECT_DOUBLE_EQ(context.timing[2].at("fall_transition").at("values")[0][0].get<double>(), swapped ? 0.2 : 0.1);
        EXPECT_FALSE(context.timing[2].contains("cell_rise"));

        ASSERT_EQ(context.refinement.size(), 1u);
        EXPECT_EQ(context.refinement[0].at("arc"), "A->Y");
        EXPECT_EQ(context.refinement[0].at("slews"), 1);
        EXPECT_EQ(context.refinement[0].at("loads"), 2);
        EXPECT_EQ(context.refinement[0].at("rounds"), 2);
        EXPECT_TRUE(context.failures.empty());
    }
}

TEST(MergeStates, DisableTransitionIsAScalarZero) {
    CharacteriseContext context = merged_context(two_state_arc("three_state_disable"), 0.3, 0.1, 0.2, 0.4);
    merge_states(context);
    ASSERT_EQ(context.timing.size(), 3u);
    for (const auto& group : context.timing) {
        EXPECT_EQ(group.at("timing_type"), "three_state_disable");
        EXPECT_EQ(group.at("fall_transition"), 0);
        EXPECT_TRUE(group.at("cell_fall").is_object());
    }
}

TEST(MergeStates, FailedPairEdgeListsItsArcAndWritesNoGroup) {
    CharacteriseContext context = merged_context(two_state_arc(), 0.3, 0.1, 0.2, 0.4);
    context.pair_edges[0].failed = true;
    context.pair_edges[0].reason = "A->Y/B/rise: no output edge";
    merge_states(context);
    EXPECT_TRUE(context.timing.empty());
    EXPECT_TRUE(context.refinement.empty());
    ASSERT_EQ(context.failures.size(), 1u);
    EXPECT_EQ(context.failures[0].at("related_pin"), "A");
    EXPECT_EQ(context.failures[0].at("reason"), "A->Y/B/rise: no output edge");
    EXPECT_TRUE(context.failures[0].at("when").is_null());
    EXPECT_TRUE(context.failures[0].at("run_folder").is_null());
}

TEST(MergeStates, StateWithoutASenseOrAResultFails) {
    json arcs = two_state_arc();
    arcs["arcs"][0]["states"][1].erase("timing_sense");
    CharacteriseContext lacking = merged_context(arcs, 0.3, 0.1, 0.2, 0.4);
    EXPECT_THROW(merge_states(lacking), json::exception);

    CharacteriseContext unrun = merged_context(two_state_arc(), 0.3, 0.1, 0.2, 0.4);
    unrun.results[1].points.clear();
    EXPECT_THROW(merge_states(unrun), std::out_of_range);
}

// PIN CAPACITANCE
TEST(PinCapacitance, OneDeckForEachOutputAndSideOfAPin) {
    json arcs = json::parse(read_text(kHeldArcs));
    json repeated = arcs["arcs"][0]["states"][0];
    arcs["arcs"][0]["states"].push_back(repeated);
    repeated["side"]["B"] = 0;
    arcs["arcs"][0]["states"].push_back(repeated);
    CharacteriseContext context = context_of(arcs);
    std::vector<std::string> pins;
    std::vector<Deck> decks = pin_capacitance_decks(context, pins);
    ASSERT_EQ(decks.size(), 3u);
    EXPECT_EQ(pins, (std::vector<std::string>{"A", "A", "B"}));
    EXPECT_EQ(decks[0].name, "capacitance_A_0");
    EXPECT_EQ(decks[1].name, "capacitance_A_1");
    EXPECT_EQ(decks[2].name, "capacitance_B_0");

    context.arcs["inputs"].push_back("C");
    pins.clear();
    try {
        pin_capacitance_decks(context, pins);
        FAIL() << "an input without an arc was given a capacitance";
    } catch (const RunError& error) {
        EXPECT_NE(std::string(error.what()).find("input C has no arc"), std::string::npos) << error.what();
    }
}

TEST(PinCapacitance, PinListTakesTheLargestRiseAndFallInBothOrders) {
    json arcs = json::parse(R"({"outputs": [{"pin": "Y", "function": "!A", "three_state": null},
                                           {"pin": "Z", "function": "A", "three_state": "TE_B"}]})");
    for (bool swapped : {false, true}) {
        CharacteriseContext context = context_of(arcs);
        context.max_load = {{"Y", 0.21}, {"Z", 0.14}};
        context.setup.own_capacitance_pf["Z"] = 0.005;
        std::vector<std::pair<double, double>> states = {{0.0040, 0.0038}, {0.0038, 0.0041}};
        if (swapped) std::swap(states[0], states[1]);
        list_pins(context, {{"A", states}});
        const json& a = context.pins.at("A");
        EXPECT_EQ(a.at("direction"), "input");
        EXPECT_DOUBLE_EQ(a.at("rise_capacitance").get<double>(), 0.0040);
        EXPECT_DOUBLE_EQ(a.at("fall_capacitance").get<double>(), 0.0041);
        EXPECT_DOUBLE_EQ(a.at("capacitance").get<double>(), 0.5 * (0.0040 + 0.0041));
        EXPECT_DOUBLE_EQ(context.pins.at("Y").at("max_capacitance").get<double>(), 0.21);
        EXPECT_FALSE(context.pins.at("Y").contains("capacitance"));
        EXPECT_DOUBLE_EQ(context.pins.at("Z").at("capacitance").get<double>(), 0.005);
        EXPECT_EQ(context.pins.at("Z").at("three_state"), "TE_B");
    }
    CharacteriseContext empty = context_of(arcs);
    EXPECT_THROW(list_pins(empty, {{"A", {}}}), RunError);
}

// WRITE
TEST(CharacteriseStages, WritesNldmAndFailuresFromTheResults) {
    fs::path folder = test_folder("stages_write");
    json arcs = two_state_arc();
    arcs["outputs"] = json::parse(R"([{"pin": "Y", "function": "!A", "three_state": null}])");
    CharacteriseContext context = merged_context(arcs, 0.3, 0.1, 0.2, 0.4);
    Runner runner((folder / "runs").string(), (folder / "cache").string(), 1);
    context.runner = &runner;
    context.area_um2 = 11.26;
    context.simulated_points = 17;
    merge_states(context);
    context.failures.push_back({{"related_pin", "B"}, {"pin", "Y"}, {"timing_type", "combinational"}, {"when", nullptr},
                                {"reason", "B->Y/!A/rise: no output edge"}, {"run_folder", nullptr}});
    list_pins(context, {{"A", {{0.004, 0.0041}}}});
    std::string out = (folder / "out" / "nldm.json").string();
    write_characterisation(context, out);

    json nldm = json::parse(read_text(out));
    EXPECT_EQ(nldm.at("cell"), "sky130_fd_sc_hd__nand4_2");
    EXPECT_EQ(nldm.at("corner"), "tt");
    EXPECT_DOUBLE_EQ(nldm.at("area").get<double>(), 11.26);
    EXPECT_EQ(nldm.at("arcs"), context.timing);
    EXPECT_EQ(nldm.at("refinement"), context.refinement);
    EXPECT_EQ(nldm.at("pins"), context.pins);
    EXPECT_EQ(nldm.at("tables"), 2);
    EXPECT_EQ(nldm.at("simulated_points"), 17);
    EXPECT_EQ(nldm.at("simulated_decks"), 0);
    EXPECT_EQ(nldm.at("failures"), context.failures);
    EXPECT_EQ(json::parse(read_text((folder / "out" / "failures.json").string())), context.failures);
}
