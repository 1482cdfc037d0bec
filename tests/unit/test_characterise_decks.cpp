#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>

#include "nldm/characterise.h"
#include "nldm/config.h"
#include "spice/deck.h"
#include "spice/measure.h"
#include "spice/runner.h"
#include "util/error.h"
#include "util/files.h"

#include "spice_fixtures.h"

using namespace stackarc;
using namespace stackarc::test;
namespace fs = std::filesystem;

// Pin capacitance from the characterisation deck against a second simulation: AC capacitance
// integrated over the input's DC levels, which is the same charge along a quasi-static path.
TEST(SpiceRuns, PinCapacitanceAgreesWithAcAnalysis) {
    Bench bench = make_bench("capacitance");
    Runner runner((bench.folder / "runs").string(), (bench.folder / "cache").string(), 2);
    const double load_pf = 0.0005;
    Deck transient = capacitance_deck(bench.setup, "A", "Y", {{"B", 1}, {"C", 1}, {"D", 1}}, load_pf, 0.1224744871);
    Deck ac{"ac",
            fill_template(read_text(kSource + "/tests/cases/ac_capacitance.sp"),
                          {{"MODEL_FILE", bench.setup.model_file},
                           {"NETLIST", bench.setup.netlist},
                           {"LOAD", spice_number(load_pf * 1e-12)}},
                          "ac_capacitance.sp"),
            {bench.setup.model_file, bench.setup.netlist}};

    auto charges = run_single(runner, transient, 2);
    auto [rise_pf, fall_pf] = capacitance_from_charges(charges[0], charges[1], 1.8);
    double ac_pf = run_single(runner, ac, 1)[0] / 1.8 * 1e12;

    EXPECT_GT(ac_pf, 0.002);
    EXPECT_LT(ac_pf, 0.01);
    EXPECT_NEAR(rise_pf, ac_pf, 0.05 * ac_pf) << "rise " << rise_pf << " pF, AC " << ac_pf << " pF";
    EXPECT_NEAR(fall_pf, ac_pf, 0.05 * ac_pf) << "fall " << fall_pf << " pF, AC " << ac_pf << " pF";
}

// A state whose side input holds the output keeps it from switching: the measure fails and the
// reader reports it rather than giving a number.
TEST(SpiceRuns, OutputThatNeverSwitchesFailsItsMeasure) {
    Bench bench = make_bench("stuck");
    Runner runner((bench.folder / "runs").string(), (bench.folder / "cache").string(), 1);
    StateEdgeTable table;
    table.related_pin = "B";
    table.pin = "Y";
    table.input_edge = RiseFall::rise;
    table.output_edge = RiseFall::fall;
    table.side = {{"A", 0}, {"C", 1}, {"D", 1}};
    table.label = "B->Y/stuck";
    Deck deck = table_deck(bench.setup, table, {{0.1, 0.005, 1.0, 0.05}}, "stuck");
    auto results = runner.run({deck}, "stuck");
    ASSERT_TRUE(results[0].ran) << results[0].message;
    PointValues values = read_points(results[0].lines, {0}, 3);
    EXPECT_TRUE(values.values.empty());
    EXPECT_EQ(values.failed.count(0), 1u);
}

// inv_1 at the slowest input and the smallest load: Y falls through 50% about 20 ps before A
// rises through it. The trigger and the target are found on their own, so the delay comes out
// negative, and it does not move when the stop time is doubled.
TEST(SpiceRuns, SlowInputAndSmallLoadGiveANegativeDelay) {
    Bench bench = make_bench("negative", "sky130_fd_sc_hd__inv_1", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"});
    Runner runner((bench.folder / "runs").string(), (bench.folder / "cache").string(), 1);
    StateEdgeTable table;
    table.related_pin = "A";
    table.pin = "Y";
    table.input_edge = RiseFall::rise;
    table.output_edge = RiseFall::fall;
    table.label = "A->Y/always/rise";
    Deck deck = table_deck(bench.setup, table, {{1.5, 0.0005, 3.2, 0.15}, {1.5, 0.0005, 6.4, 0.15}}, "negative");
    auto results = runner.run({deck}, "negative");
    ASSERT_TRUE(results[0].ran) << results[0].message;
    PointValues values = read_points(results[0].lines, {0, 1}, 3);
    ASSERT_EQ(values.values.size(), 2u) << (values.failed.count(0) ? values.failed[0] : "");

    const auto& first = values.values[0];
    EXPECT_LT(first[0], -5e-12);
    EXPECT_GT(first[0], -100e-12);
    EXPECT_GT(first[1], 0.0);
    EXPECT_EQ(point_failure(first, 0.0, 1.8), "");
    EXPECT_NEAR(values.values[1][0], first[0], 0.1e-12);
    EXPECT_NEAR(values.values[1][1], first[1], 0.1e-12);
}

TEST(TimeStep, ExpectedTransitionBetweenTheLines) {
    Estimate fast{0.010, 1.0};  // 10 ps plus 1 ns/pF
    Estimate slow{0.200, 1.3};
    // at 0.5 fF: fast 10.5 ps, slow 200.65 ps
    EXPECT_NEAR(expected_transition_ns(fast, slow, 0.01, 0.0005, 0.01, 1.5), 0.0105, 1e-12);
    EXPECT_NEAR(expected_transition_ns(fast, slow, 1.5, 0.0005, 0.01, 1.5), 0.20065, 1e-12);
    EXPECT_NEAR(expected_transition_ns(fast, slow, 0.755, 0.0005, 0.01, 1.5), 0.5 * (0.0105 + 0.20065), 1e-12);
    // outside the axis the share is clamped; swapped lines swap the ends
    EXPECT_NEAR(expected_transition_ns(fast, slow, 3.0, 0.0005, 0.01, 1.5), 0.20065, 1e-12);
    EXPECT_NEAR(expected_transition_ns(slow, fast, 0.01, 0.0005, 0.01, 1.5), 0.20065, 1e-12);
    EXPECT_NEAR(expected_transition_ns(slow, fast, 1.5, 0.0005, 0.01, 1.5), 0.0105, 1e-12);
    // a line that falls below zero gives zero, not a negative edge
    EXPECT_DOUBLE_EQ(Estimate({-0.05, 1.0}).at(0.001), 0.0);
}

// THREE-STATE OUTPUTS
// The transient charge over the swing against a second simulation: AC capacitance integrated
// over Z's DC levels with the driver off.
TEST(OffCapacitance, AgreesWithAcAnalysis) {
    if (!std::getenv("PDK_ROOT")) GTEST_FAIL() << "PDK_ROOT is not set";
    fs::path folder = test_folder("ac");
    CellSetup setup = ebufn_setup(folder);
    Runner runner((folder / "runs").string(), (folder / "cache").string(), 2);
    for (int level : {0, 1}) {
        Deck transient = off_capacitance_deck(setup, "Z", {{"A", level}, {"TE_B", 1}}, 0.1224744871);
        Deck ac{"ac",
                fill_template(read_text(kSource + "/tests/cases/ac_off_capacitance.sp"),
                              {{"MODEL_FILE", setup.model_file}, {"NETLIST", setup.netlist}, {"A_LEVEL", level ? "1.8" : "0"}},
                              "ac_off_capacitance.sp"),
                {setup.model_file, setup.netlist}};
        auto results = runner.run({transient, ac}, "off capacitance");
        PointValues charges = read_points(results[0].lines, {0}, 2);
        PointValues integrated = read_points(results[1].lines, {0}, 1);
        ASSERT_TRUE(charges.values.count(0) && integrated.values.count(0)) << "A at " << level;
        auto [rise_pf, fall_pf] = capacitance_from_charges(charges.values[0][0], charges.values[0][1], 1.8);
        double ac_pf = integrated.values[0][0] / 1.8 * 1e12;
        double mean_pf = 0.5 * (rise_pf + fall_pf);
        EXPECT_GT(ac_pf, 0.003) << "A at " << level;
        EXPECT_LT(ac_pf, 0.008) << "A at " << level;
        EXPECT_NEAR(mean_pf, ac_pf, 0.1 * ac_pf) << "A at " << level << ": rise " << rise_pf << " fall " << fall_pf;
    }
}

// LOADS
TEST(PlacedLoad, IndexLessTheOwnCapacitance) {
    CellSetup setup;
    setup.own_capacitance_pf["Z"] = 0.005;
    EXPECT_NEAR(placed_load_pf(setup, "Z", 0.0055), 0.0005, 1e-15);
    EXPECT_NEAR(placed_load_pf(setup, "Y", 0.0055), 0.0055, 1e-15);
    EXPECT_THROW(placed_load_pf(setup, "Z", 0.005), RunError);
    EXPECT_THROW(placed_load_pf(setup, "Z", 0.004), RunError);
}

TEST(EnableStart, TableDeckStartsTheOutputAtTheOtherRail) {
    fs::path folder = test_folder("start");
    CellSetup setup = ebufn_setup(folder);
    setup.own_capacitance_pf["Z"] = 0.005;
    StateEdgeTable table;
    table.related_pin = "TE_B";
    table.pin = "Z";
    table.input_edge = RiseFall::fall;
    table.output_edge = RiseFall::rise;
    table.side = {{"A", 1}};
    table.label = "TE_B->Z/A/fall";
    table.timing_type = TimingType::three_state_enable;
    table.output_start_v = 0;
    Deck deck = table_deck(setup, table, {{0.1, 0.0105, 2.0}}, "start");
    EXPECT_NE(deck.text.find(".ic v(Z)=0\n"), std::string::npos);
    EXPECT_NE(deck.text.find("alterparam cload=5.5e-15"), std::string::npos) << deck.text;
    table.output_edge = RiseFall::fall;
    table.output_start_v = 1.8;
    deck = table_deck(setup, table, {{0.1, 0.0105, 2.0}}, "start");
    EXPECT_NE(deck.text.find(".ic v(Z)=1.8\n"), std::string::npos);
}
