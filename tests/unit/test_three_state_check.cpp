#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>

#include "nldm/characterise.h"
#include "nldm/config.h"
#include "nldm/three_state_check.h"
#include "spice/deck.h"
#include "spice/measure.h"
#include "spice/runner.h"
#include "util/error.h"
#include "util/files.h"

using namespace stackarc;
namespace fs = std::filesystem;
using nlohmann::json;

namespace {

const std::string kSource = STACKARC_SOURCE_DIR;
const std::string kEbufn = "sky130_fd_sc_hd__ebufn_2";

CellSetup ebufn_setup(const fs::path& folder) {
    Config config = read_config(kSource + "/config/sky130hd.toml");
    CellSetup setup;
    setup.cell = kEbufn;
    setup.netlist = kSource + "/tests/cases/netlists/" + kEbufn + ".spice";
    setup.ports = {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"};
    setup.power = "VPWR";
    setup.ground = "VGND";
    setup.nwell = "VPB";
    setup.pwell = "VNB";
    setup.template_dir = kSource + "/templates";
    setup.corner = config.corner("tt");
    setup.model_file = (folder / "tt.spice").string();
    write_if_changed(setup.model_file, fill_template(read_template(setup.template_dir, "models.sp"),
                                                     {{"MODELS", config.models}, {"PROCESS", "tt"}}, "models.sp"));
    return setup;
}

fs::path scratch(const std::string& name) {
    fs::path folder = fs::temp_directory_path() / ("stackarc_three_state_" + name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

Table corners_table() {
    // every corner differs
    return {{0.01, 0.1, 0.5, 1.5}, {0.005, 0.02, 0.08}, {{1, 2, 3}, {4, 5, 7}, {8, 11, 13}, {17, 19, 23}}};
}

json ebufn_nldm(double capacitance) {
    return json::parse(R"({"cell": "sky130_fd_sc_hd__ebufn_2", "pins": {"Z": {"direction": "output", "three_state": "TE_B",
        "max_capacitance": 0.14}}})")
        .patch(json::parse(R"([{"op": "add", "path": "/pins/Z/capacitance", "value": )" + std::to_string(capacitance) + "}]"));
}

}  // namespace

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

// The transient charge over the swing against a second simulation: AC capacitance integrated
// over Z's DC levels with the driver off.
TEST(OffCapacitance, AgreesWithAcAnalysis) {
    if (!std::getenv("PDK_ROOT")) GTEST_FAIL() << "PDK_ROOT is not set";
    fs::path folder = scratch("ac");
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
    fs::path folder = scratch("start");
    CellSetup setup = ebufn_setup(folder);
    setup.own_capacitance_pf["Z"] = 0.005;
    StateEdgeTable series;
    series.related_pin = "TE_B";
    series.pin = "Z";
    series.input_edge = "fall";
    series.output_edge = "rise";
    series.side = {{"A", 1}};
    series.label = "TE_B->Z/A/fall";
    series.timing_type = "three_state_enable";
    series.output_start_v = 0;
    Deck deck = table_deck(setup, series, {{0.1, 0.0105, 2.0}}, "start");
    EXPECT_NE(deck.text.find(".ic v(Z)=0\n"), std::string::npos);
    EXPECT_NE(deck.text.find("alterparam cload=5.5e-15"), std::string::npos) << deck.text;
    series.output_edge = "fall";
    series.output_start_v = 1.8;
    deck = table_deck(setup, series, {{0.1, 0.0105, 2.0}}, "start");
    EXPECT_NE(deck.text.find(".ic v(Z)=1.8\n"), std::string::npos);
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

// STAND-IN CHECK
TEST(ThreeStateCheck, GridPointAndAPointBetweenInBothAxes) {
    auto points = three_state_check_points(corners_table());
    ASSERT_EQ(points.size(), 2u);
    EXPECT_DOUBLE_EQ(points[0].first, 0.5);
    EXPECT_DOUBLE_EQ(points[0].second, 0.02);
    EXPECT_DOUBLE_EQ(points[1].first, 0.3);
    EXPECT_DOUBLE_EQ(points[1].second, 0.0125);
    EXPECT_THROW(three_state_check_points({{0.1}, {0.01}, {{1.0}}}), InputError);
}

TEST(ThreeStateCheck, PlacedLoadNeedsTheCapacitance) {
    EXPECT_NEAR(three_state_placed_pf(ebufn_nldm(0.005), "Z", 0.0125), 0.0075, 1e-15);
    EXPECT_THROW(three_state_placed_pf(ebufn_nldm(0.005), "Z", 0.005), InputError);
    json without = ebufn_nldm(0.005);
    without["pins"]["Z"].erase("capacitance");
    EXPECT_THROW(three_state_placed_pf(without, "Z", 0.0125), InputError);
    EXPECT_THROW(three_state_placed_pf(ebufn_nldm(0.005), "Y", 0.0125), InputError);
}

TEST(ThreeStateCheck, FivePercentOrTwoPicosecondsInBothSenses) {
    EXPECT_EQ(three_state_point_miss(0.1049, 0.1), "");
    EXPECT_EQ(three_state_point_miss(0.0951, 0.1), "");
    EXPECT_NE(three_state_point_miss(0.1052, 0.1), "");
    EXPECT_NE(three_state_point_miss(0.0948, 0.1), "");
    EXPECT_EQ(three_state_point_miss(0.0219, 0.020), "");
    EXPECT_NE(three_state_point_miss(0.0221, 0.020), "");
    EXPECT_NE(three_state_point_miss(0.0179, 0.020), "");
    EXPECT_NE(three_state_point_miss(NAN, 0.020), "");
}

TEST(ThreeStateCheck, MissingMismatchedOrGarbledInputsFail) {
    fs::path folder = scratch("inputs");
    CheckThreeStateOptions options;
    options.config = kSource + "/config/sky130hd.toml";
    options.corner = "tt";
    options.work = folder.string();
    options.arcs = {(folder / "none.arcs.json").string()};
    options.nldm = {(folder / "none.nldm.json").string()};
    EXPECT_THROW(run_check_three_state(options), std::exception);

    write_if_changed((folder / "garbled.json").string(), "{\"cell\": ");
    options.arcs = {(folder / "garbled.json").string()};
    options.nldm = {(folder / "garbled.json").string()};
    EXPECT_THROW(run_check_three_state(options), std::exception);

    options.arcs = {kSource + "/tests/cases/check_arcs/test_ebufn.arcs.json"};
    options.nldm = {};
    EXPECT_THROW(run_check_three_state(options), InputError);
}

TEST(ThreeStateCheck, ListWithoutAThreeStateCellFails) {
    fs::path folder = scratch("none");
    CheckThreeStateOptions options;
    options.config = kSource + "/config/sky130hd.toml";
    options.corner = "tt";
    options.work = folder.string();
    options.arcs = {kSource + "/tests/cases/characterise/nand4_2_held_b.arcs.json"};
    write_if_changed((folder / "nldm.json").string(), "{\"cell\": \"sky130_fd_sc_hd__nand4_2\", \"pins\": {}, \"arcs\": []}");
    options.nldm = {(folder / "nldm.json").string()};
    EXPECT_THROW(run_check_three_state(options), InputError);
}
