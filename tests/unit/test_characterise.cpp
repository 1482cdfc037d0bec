#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>

#include <nlohmann/json.hpp>

#include "commands.h"
#include "nldm/characterise.h"
#include "test_folder.h"
#include "util/error.h"
#include "util/files.h"

using namespace stackarc;
using stackarc::test::test_folder;
namespace fs = std::filesystem;

// DEFAULT ARCS BY SENSE
namespace {
// Rise and fall tables of one state on a 1 by 2 grid; the fall values are the rise values plus 1 ns
std::map<RiseFall, StateTables> edge_tables(const std::string& label, double delay_0, double delay_1,
                                            double transition_0, double transition_1) {
    std::map<RiseFall, StateTables> edges;
    for (const auto& [edge, offset] : std::vector<std::pair<RiseFall, double>>{{RiseFall::rise, 0.0}, {RiseFall::fall, 1.0}}) {
        StateTables tables;
        tables.label = label + "/" + name(edge);
        tables.delay = {{0.1}, {0.01, 0.05}, {{delay_0 + offset, delay_1 + offset}}};
        tables.transition = {{0.1}, {0.01, 0.05}, {{transition_0 + offset, transition_1 + offset}}};
        edges[edge] = tables;
    }
    return edges;
}
}  // namespace

// Two states of each sense, each the slower of its sense at one entry. The negative states are the
// slower at both entries, so a merge across the senses would give the positive arc their values.
TEST(DefaultArcsBySense, NonUnatePairMergesEachSenseOnItsOwnInBothOrders) {
    std::vector<TimingSense> senses = {TimingSense::positive_unate, TimingSense::negative_unate,
                                       TimingSense::positive_unate, TimingSense::negative_unate};
    std::vector<std::map<RiseFall, StateTables>> states = {
        edge_tables("positive 1", 0.30, 0.10, 0.05, 0.06), edge_tables("negative 1", 0.40, 0.12, 0.11, 0.12),
        edge_tables("positive 2", 0.20, 0.25, 0.07, 0.08), edge_tables("negative 2", 0.15, 0.35, 0.13, 0.14)};

    for (bool reversed : {false, true}) {
        SCOPED_TRACE(reversed ? "reversed" : "given");
        if (reversed) {
            std::reverse(senses.begin(), senses.end());
            std::reverse(states.begin(), states.end());
        }
        auto arcs = default_arcs_by_sense(senses, states);
        ASSERT_EQ(arcs.size(), 2u);
        EXPECT_EQ(arcs[0].sense, TimingSense::positive_unate);
        EXPECT_EQ(arcs[1].sense, TimingSense::negative_unate);
        for (const auto& [edge, offset] : std::vector<std::pair<RiseFall, double>>{{RiseFall::rise, 0.0}, {RiseFall::fall, 1.0}}) {
            SCOPED_TRACE(name(edge));
            const Table& positive_delay = arcs[0].edges.at(edge).delay;
            const Table& positive_transition = arcs[0].edges.at(edge).transition;
            EXPECT_DOUBLE_EQ(positive_delay.values[0][0], 0.30 + offset);
            EXPECT_DOUBLE_EQ(positive_delay.values[0][1], 0.25 + offset);
            EXPECT_DOUBLE_EQ(positive_transition.values[0][0], 0.05 + offset);
            EXPECT_DOUBLE_EQ(positive_transition.values[0][1], 0.08 + offset);

            const Table& negative_delay = arcs[1].edges.at(edge).delay;
            const Table& negative_transition = arcs[1].edges.at(edge).transition;
            EXPECT_DOUBLE_EQ(negative_delay.values[0][0], 0.40 + offset);
            EXPECT_DOUBLE_EQ(negative_delay.values[0][1], 0.35 + offset);
            EXPECT_DOUBLE_EQ(negative_transition.values[0][0], 0.11 + offset);
            EXPECT_DOUBLE_EQ(negative_transition.values[0][1], 0.14 + offset);
        }
    }
}

TEST(DefaultArcsBySense, UnatePairGetsOneArc) {
    auto arcs = default_arcs_by_sense({TimingSense::negative_unate, TimingSense::negative_unate},
                                      {edge_tables("state 1", 0.20, 0.10, 0.03, 0.04), edge_tables("state 2", 0.10, 0.30, 0.05, 0.06)});
    ASSERT_EQ(arcs.size(), 1u);
    EXPECT_EQ(arcs[0].sense, TimingSense::negative_unate);
    EXPECT_DOUBLE_EQ(arcs[0].edges.at(RiseFall::rise).delay.values[0][0], 0.20);
    EXPECT_DOUBLE_EQ(arcs[0].edges.at(RiseFall::rise).delay.values[0][1], 0.30);
}

TEST(DefaultArcsBySense, SenseCountUnlikeStateCountFails) {
    EXPECT_THROW(default_arcs_by_sense({TimingSense::negative_unate}, {}), std::invalid_argument);
    EXPECT_THROW(default_arcs_by_sense({}, {edge_tables("state 1", 0.20, 0.10, 0.03, 0.04)}), std::invalid_argument);
}

// A state holds one sense, so non_unate or a garbled word is bad input and not a state to leave out
TEST(DefaultArcsBySense, StateWithoutAUnateSenseFails) {
    EXPECT_THROW(default_arcs_by_sense({TimingSense::positive_unate, TimingSense::non_unate},
                                       {edge_tables("state 1", 0.20, 0.10, 0.03, 0.04),
                                        edge_tables("state 2", 0.21, 0.11, 0.03, 0.04)}),
                 std::invalid_argument);
    for (const char* sense : {"negative", ""}) EXPECT_THROW(timing_sense_of(sense, "state 2 timing_sense"), std::invalid_argument) << sense;
}

// CHARACTERISE INPUTS
TEST(Characterise, GarbledOrIncompleteArcsFileFailsAndWritesNothing) {
    fs::path folder = test_folder("characterise_bad");
    std::ofstream(folder / "garbled.json") << "{\"cell\": \"sky130_fd_sc_hd__nand4_2\", \"arcs\": [";
    std::ofstream(folder / "short.json") << "{\"cell\": \"sky130_fd_sc_hd__nand4_2\"}";
    std::ofstream(folder / "nonetlist.json")
        << "{\"cell\": \"x\", \"netlist\": \"" << (folder / "nokit.spice").string()
        << "\", \"ports\": [], \"power\": \"VPWR\", \"ground\": \"VGND\", \"nwell\": \"VPB\", \"pwell\": \"VNB\", \"arcs\": []}";
    for (const char* name : {"garbled.json", "short.json", "nonetlist.json", "absent.json"}) {
        CharacteriseOptions options;
        options.arcs = (folder / name).string();
        options.config = std::string(STACKARC_SOURCE_DIR) + "/config/sky130hd.toml";
        options.corner = "tt";
        options.out = (folder / "out" / "nldm.json").string();
        options.work = (folder / "work").string();
        EXPECT_THROW(run_characterise(options), InputError) << name;
        EXPECT_FALSE(fs::exists(options.out)) << name;
    }
}

// FAILED TABLES
// Both B edges of the held case fail after their last stop doubling, one failure each. The run
// uses a 2 by 2 grid with a probe bound that is never missed, to keep the A arc from failing.
TEST(Characterise, SeriesThatFailsAfterItsLastDoublingFailsOnlyItsArc) {
    if (!std::getenv("PDK_ROOT")) FAIL() << "PDK_ROOT is not set";
    const std::string source = STACKARC_SOURCE_DIR;
    const std::string cell = "sky130_fd_sc_hd__nand4_2";
    fs::path folder = test_folder("characterise_held");

    fs::create_directories(folder / "netlist");
    fs::copy_file(source + "/tests/cases/netlists/" + cell + ".spice", folder / "netlist" / (cell + ".spice"));
    std::ofstream(folder / "netlist" / (cell + ".json")) << "{\"area_um2\": 11.26}\n";
    nlohmann::json arcs = nlohmann::json::parse(read_text(source + "/tests/cases/characterise/nand4_2_held_b.arcs.json"));
    arcs["netlist"] = (folder / "netlist" / (cell + ".spice")).string();
    std::ofstream(folder / "arcs.json") << arcs.dump(1);

    std::string config = read_text(source + "/config/sky130hd.toml");
    for (auto [from, to] : std::vector<std::pair<std::string, std::string>>{{"base_points = 7", "base_points = 2"},
                                                                            {"max_points = 14", "max_points = 2"},
                                                                            {"probe_pct = 2.0", "probe_pct = 1000.0"},
                                                                            {"probe_ps = 1.0", "probe_ps = 1000.0"}}) {
        size_t at = config.find(from);
        ASSERT_NE(at, std::string::npos) << from;
        config.replace(at, from.size(), to);
    }
    fs::create_directories(folder / "config");
    std::ofstream(folder / "config" / "coarse.toml") << config;
    fs::create_directory_symlink(source + "/templates", folder / "templates");

    CharacteriseOptions options;
    options.arcs = (folder / "arcs.json").string();
    options.config = (folder / "config" / "coarse.toml").string();
    options.corner = "tt";
    options.out = (folder / "out" / "nldm.json").string();
    options.work = (folder / "work").string();
    options.jobs = 2;
    ASSERT_EQ(run_characterise(options), 0);

    auto failures = nlohmann::json::parse(read_text((folder / "out" / "failures.json").string()));
    ASSERT_EQ(failures.size(), 2u) << failures.dump(1);
    for (const auto& failure : failures) {
        EXPECT_EQ(failure.at("related_pin"), "B");
        EXPECT_EQ(failure.at("pin"), "Y");
        std::string reason = failure.at("reason");
        EXPECT_NE(reason.find("after 2 stop doublings"), std::string::npos) << reason;
        ASSERT_TRUE(failure.at("run_folder").is_string());
        EXPECT_TRUE(fs::exists(failure.at("run_folder").get<std::string>()));
    }

    auto nldm = nlohmann::json::parse(read_text(options.out));
    ASSERT_EQ(nldm.at("arcs").size(), 1u);
    const auto& group = nldm.at("arcs")[0];
    EXPECT_EQ(group.at("related_pin"), "A");
    EXPECT_EQ(group.at("pin"), "Y");
    for (const char* table : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
        EXPECT_TRUE(group.contains(table)) << table;
    EXPECT_EQ(nldm.at("failures"), failures);
}

// CAPACITANCE
TEST(SpiceRuns, ChargeOfTheWrongSignFails) {
    EXPECT_THROW(capacitance_from_charges(8e-15, 8e-15, 1.8), RunError);
    EXPECT_THROW(capacitance_from_charges(-8e-15, -8e-15, 1.8), RunError);
    EXPECT_THROW(capacitance_from_charges(NAN, 8e-15, 1.8), RunError);
    auto [rise, fall] = capacitance_from_charges(-9e-15, 7.2e-15, 1.8);
    EXPECT_NEAR(rise, 0.005, 1e-12);
    EXPECT_NEAR(fall, 0.004, 1e-12);
}

// POINT ACCEPTANCE
TEST(PointFailure, NegativeDelayIsKept) {
    EXPECT_EQ(point_failure({-22e-12, 140e-12, 0.0}, 0.0, 1.8), "");
    EXPECT_EQ(point_failure({0.0, 140e-12, 1.8}, 1.8, 1.8), "");
}

TEST(PointFailure, NonPositiveTransitionFails) {
    EXPECT_EQ(point_failure({30e-12, 0.0, 0.0}, 0.0, 1.8), "non-positive transition");
    EXPECT_EQ(point_failure({30e-12, -1e-15, 0.0}, 0.0, 1.8), "non-positive transition");
    EXPECT_EQ(point_failure({-22e-12, -140e-12, 0.0}, 0.0, 1.8), "non-positive transition");
    EXPECT_EQ(point_failure({30e-12, 1e-15, 0.0}, 0.0, 1.8), "");
}

TEST(PointFailure, OutputMustEndWithinTenPercentOfItsRail) {
    EXPECT_EQ(point_failure({30e-12, 50e-12, 0.179}, 0.0, 1.8), "");
    EXPECT_NE(point_failure({30e-12, 50e-12, 0.181}, 0.0, 1.8), "");
    EXPECT_EQ(point_failure({30e-12, 50e-12, 1.621}, 1.8, 1.8), "");
    EXPECT_NE(point_failure({30e-12, 50e-12, 1.619}, 1.8, 1.8), "");
}

TEST(PointFailure, MissingOrGarbledMeasuresFail) {
    EXPECT_NE(point_failure({NAN, 50e-12, 0.0}, 0.0, 1.8), "");
    EXPECT_NE(point_failure({30e-12, NAN, 0.0}, 0.0, 1.8), "");
    EXPECT_NE(point_failure({30e-12, INFINITY, 0.0}, 0.0, 1.8), "");
    EXPECT_NE(point_failure({30e-12, 50e-12, NAN}, 0.0, 1.8), "");
    EXPECT_NE(point_failure({30e-12, 50e-12}, 0.0, 1.8), "");
}

TEST(PinCapacitance, LargestRiseAndFallInBothOrders) {
    for (bool swapped : {false, true}) {
        std::vector<std::pair<double, double>> states = {{0.0040, 0.0038}, {0.0038, 0.0041}};
        if (swapped) std::swap(states[0], states[1]);
        auto largest = largest_capacitance(states);
        EXPECT_DOUBLE_EQ(largest.first, 0.0040);
        EXPECT_DOUBLE_EQ(largest.second, 0.0041);
    }
    EXPECT_THROW(largest_capacitance({}), RunError);
}

TEST(MaximumLoad, SmallestOfAnOutputsTablesInBothOrders) {
    for (bool swapped : {false, true}) {
        std::vector<std::pair<std::string, double>> tables = {{"X", 1.14}, {"X", 2.81}, {"Y", 0.07}};
        if (swapped) std::swap(tables[0], tables[1]);
        auto loads = output_max_loads(tables);
        EXPECT_DOUBLE_EQ(loads.at("X"), 1.14);
        EXPECT_DOUBLE_EQ(loads.at("Y"), 0.07);
    }
    EXPECT_THROW(output_max_loads({{"X", -0.1}}), RunError);
    EXPECT_THROW(output_max_loads({{"X", NAN}}), RunError);
}

// DRIVER-OFF CAPACITANCE AND DISABLE POINTS
// DRIVER-OFF CAPACITANCE
TEST(OffCapacitance, LargerStateInBothOrders) {
    EXPECT_DOUBLE_EQ(larger_off_capacitance({{0.0044, 0.0046}, {0.0052, 0.0048}}), 0.005);
    EXPECT_DOUBLE_EQ(larger_off_capacitance({{0.0052, 0.0048}, {0.0044, 0.0046}}), 0.005);
}

TEST(OffCapacitance, NoStateOrNonPositiveChargeFails) {
    EXPECT_THROW(larger_off_capacitance({}), RunError);
    EXPECT_THROW(larger_off_capacitance({{0.004, 0.0}}), RunError);
    EXPECT_THROW(larger_off_capacitance({{NAN, 0.004}}), RunError);
}

// DISABLE POINTS
TEST(DisablePoint, CurrentThatStaysAtThirtyPercentFails) {
    EXPECT_NE(disable_point_failure({30e-12, 100e-6, 30e-6}), "");
    EXPECT_NE(disable_point_failure({30e-12, -100e-6, -30e-6}), "");
}

TEST(DisablePoint, TenPercentOfTheStartIsTheLimit) {
    EXPECT_EQ(disable_point_failure({30e-12, 100e-6, 9.9e-6}), "");
    EXPECT_EQ(disable_point_failure({-80e-12, -300e-6, 1e-9}), "");
    EXPECT_NE(disable_point_failure({30e-12, 100e-6, 10.1e-6}), "");
}

TEST(DisablePoint, MissingOrGarbledMeasuresFail) {
    EXPECT_NE(disable_point_failure({30e-12, 100e-6}), "");
    EXPECT_NE(disable_point_failure({NAN, 100e-6, 1e-9}), "");
    EXPECT_NE(disable_point_failure({30e-12, 0.0, 0.0}), "");
    EXPECT_NE(disable_point_failure({30e-12, NAN, 0.0}), "");
}
