#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <string>
#include <vector>

#include "csm/playback.h"
#include "csm/playback_config.h"
#include "nldm/config.h"
#include "spice/cell_deck.h"
#include "spice/deck.h"
#include "spice/runner.h"
#include "playback_fixtures.h"

using namespace stackarc;
using namespace stackarc::csm;
using namespace playback_fixtures;
using nlohmann::json;
namespace fs = std::filesystem;

namespace {

PlaybackPoint measured_point(double netlist_delay, double model_delay, double netlist_slew, double model_slew,
                             double pct = kBoundPct) {
    PlaybackPoint point;
    point.model = "m";
    point.key = "csm:cell/A->Y/always/rise";
    point.model_class = "single/1";
    point.shape = "exp_80p";
    point.load = "c10f";
    point.netlist_delay_ps = netlist_delay;
    point.model_delay_ps = model_delay;
    point.netlist_slew_ps = netlist_slew;
    point.model_slew_ps = model_slew;
    point.bound_pct = pct;
    judge(point);
    return point;
}

}  // namespace

// INPUT WAVEFORMS

TEST(InputWaveform, StopTimeAndStep) {
    InputShape shape{"exp_80p", ShapeKind::exponential, 0.08, 0, 0, 0};
    EXPECT_NEAR(playback_stop_ns(shape, 0.2), 0.02 + 0.56 + 0.5 + 0.1, 1e-12);
    EXPECT_DOUBLE_EQ(max_step_s(0.04), 5e-12);
    EXPECT_DOUBLE_EQ(max_step_s(0.004), 1e-12);
    EXPECT_DOUBLE_EQ(max_step_s(0.4), 10e-12);
}

// BOUND

TEST(PlaybackBound, FivePercentJustInsidePassesAndJustPastFails) {
    EXPECT_EQ(measured_point(100, 104.99, 80, 80).status, "pass");
    EXPECT_EQ(measured_point(100, 95.01, 80, 80).status, "pass");
    EXPECT_EQ(measured_point(100, 105.01, 80, 80).status, "miss");
    EXPECT_EQ(measured_point(100, 94.99, 80, 80).status, "miss");
    EXPECT_EQ(measured_point(100, 100, 80, 83.99).status, "pass");
    EXPECT_EQ(measured_point(100, 100, 80, 84.01).status, "miss");
}

TEST(PlaybackBound, TwoPicosecondFloorJustInsidePassesAndJustPastFails) {
    // 5% of 20 ps is 1 ps, so the 2 ps floor holds
    EXPECT_EQ(measured_point(20, 21.99, 30, 30).status, "pass");
    EXPECT_EQ(measured_point(20, 22.01, 30, 30).status, "miss");
    EXPECT_EQ(measured_point(30, 30, 20, 17.99).status, "miss");
    EXPECT_EQ(measured_point(30, 30, 20, 18.01).status, "pass");
}

TEST(PlaybackBound, WiderBoundOfTenPercent) {
    EXPECT_EQ(measured_point(100, 110.0, 80, 80, 10.0).status, "pass");
    EXPECT_EQ(measured_point(100, 110.1, 80, 80, 10.0).status, "miss");
    EXPECT_EQ(measured_point(100, 100, 80, 88.0, 10.0).status, "pass");
    EXPECT_EQ(measured_point(100, 100, 80, 88.1, 10.0).status, "miss");
}

TEST(PlaybackBound, MissNamesItsError) {
    PlaybackPoint point = measured_point(100, 107, 80, 80);
    EXPECT_TRUE(contains(point.reason, "delay +7.00% (+7.00 ps)")) << point.reason;
    EXPECT_FALSE(contains(point.reason, "slew")) << point.reason;
}

TEST(PlaybackBound, WorstPointInBothOrders) {
    PlaybackPoint small = measured_point(100, 103, 80, 80);
    PlaybackPoint large = measured_point(100, 100, 80, 86);
    EXPECT_EQ(worst_point({small, large}), 1u);
    EXPECT_EQ(worst_point({large, small}), 0u);

    PlaybackPoint unmeasured;
    unmeasured.status = "no_crossing";
    EXPECT_EQ(worst_point({large, unmeasured}), 1u);
    EXPECT_EQ(worst_point({unmeasured, large}), 0u);
    EXPECT_THROW(worst_point({}), RunError);
}

// DISABLE EDGES

namespace {

PlaybackPoint release_point(double netlist_release, double model_release) {
    PlaybackPoint point;
    point.model = "m";
    point.key = "csm:cell/EN_B->Y/A/rise";
    point.model_class = "chain/2+";
    point.timing_type = TimingType::three_state_disable;
    point.shape = "exp_80p";
    point.load = kHeldLoad;
    point.netlist_delay_ps = netlist_release;
    point.model_delay_ps = model_release;
    judge(point);
    return point;
}

}  // namespace

TEST(ReleaseBound, FivePercentOrTwoPicosecondsOnTheReleaseAlone) {
    EXPECT_EQ(release_point(100, 104.99).status, "pass");
    EXPECT_EQ(release_point(100, 105.01).status, "miss");
    EXPECT_EQ(release_point(100, 94.99).status, "miss");
    EXPECT_EQ(release_point(30, 31.99).status, "pass");
    EXPECT_EQ(release_point(30, 32.01).status, "miss");
    // a release can come before the input's 50%, and the bound takes its size
    EXPECT_EQ(release_point(-73.5, -77.1).status, "pass");
    EXPECT_EQ(release_point(-73.5, -77.2).status, "miss");
    EXPECT_TRUE(contains(release_point(100, 107).reason, "release +7.00% (+7.00 ps) over 5% or 2 ps")) << release_point(100, 107).reason;
}

TEST(ReleaseBound, WorstPointInBothOrders) {
    PlaybackPoint small = release_point(100, 103);
    PlaybackPoint large = release_point(100, 92);
    EXPECT_EQ(worst_point({small, large}), 1u);
    EXPECT_EQ(worst_point({large, small}), 0u);
    EXPECT_TRUE(contains(describe_worst(large), "exp_80p/held_half_vdd: release -8.00% (-8.00 ps)")) << describe_worst(large);
}

TEST(ReleaseMeasure, TimeWhenTheCurrentHasFallenToTenPercent) {
    ReleaseOutcome outcome = read_release({"@point 0 0.0999 1.07e-4", "@point 1 3.2e-11"});
    ASSERT_TRUE(outcome.release_s.has_value()) << outcome.reason;
    EXPECT_DOUBLE_EQ(*outcome.release_s, 3.2e-11);
    EXPECT_TRUE(read_release({"@point 0 0.02 -1e-9", "@point 1 -5e-11"}).release_s.has_value());
}

TEST(ReleaseMeasure, CurrentThatStaysAtThirtyPercentHasNoCrossing) {
    for (const auto& lines : std::vector<std::vector<std::string>>{{"@point 0 0.3 1.07e-4", "@point 1"}, {"@point 0 0.3 1.07e-4"}}) {
        ReleaseOutcome outcome = read_release(lines);
        EXPECT_FALSE(outcome.release_s.has_value());
        EXPECT_EQ(outcome.status, "no_crossing");
        EXPECT_TRUE(contains(outcome.reason, "never falls to 10% of its value before the edge (30.0% of it")) << outcome.reason;
    }
}

TEST(ReleaseMeasure, CurrentBackAboveTenPercentIsNotSettled) {
    ReleaseOutcome outcome = read_release({"@point 0 0.1 1.07e-4", "@point 1 3.2e-11"});
    EXPECT_FALSE(outcome.release_s.has_value());
    EXPECT_EQ(outcome.status, "not_settled");
    EXPECT_TRUE(contains(outcome.reason, "back at 10.0%")) << outcome.reason;
}

TEST(ReleaseMeasure, NoCurrentBeforeTheEdgeOrAGarbledLineFails) {
    EXPECT_EQ(read_release({"@point 0 0.02 0.99e-9", "@point 1 3.2e-11"}).status, "no_crossing");
    EXPECT_TRUE(contains(read_release({"@point 0 0.02 0", "@point 1 3.2e-11"}).reason, "before the edge is 0 A"));
    EXPECT_TRUE(read_release({"@point 0 0.02 1e-9", "@point 1 3.2e-11"}).release_s.has_value());
    ReleaseOutcome garbled = read_release({"@point 0 O.02 1.07e-4", "@point 1 3.2e-11"});
    EXPECT_FALSE(garbled.release_s.has_value());
    EXPECT_TRUE(contains(garbled.reason, "unreadable")) << garbled.reason;
    EXPECT_EQ(read_release({}).status, "no_crossing");
    EXPECT_FALSE(read_release({"@point 0 0.02 1.07e-4 5", "@point 1 3.2e-11"}).release_s.has_value());
}

// THREE-STATE TABLES

namespace {

CsmModel ebufn_model(const std::string& timing_type, const std::string& input_edge, const std::string& output_edge, int a) {
    CsmModel model;
    model.name = "m";
    model.related_pin = "TE_B";
    model.pin = "Z";
    model.timing_type = timing_type_of(timing_type, "test timing_type");
    model.side = {{"A", a}};
    model.when = a ? "A" : "!A";
    model.input_edge = rise_fall_of(input_edge, "test input_edge");
    model.output_edge = rise_fall_of(output_edge, "test output_edge");
    model.model_class = "chain/2+";
    model.status = "fitted";
    return model;
}

}  // namespace

TEST(ThreeStateTables, LoadIndexOfAThreeStatePinAddsItsCapacitance) {
    json nldm = json::parse(read_text(kEbufnCase + "/nldm.json"));
    EXPECT_NEAR(table_load_pf(nldm, "Z", 0.010, "nldm.json"), 0.01275, 1e-12);
    json inverter = json::parse(read_text(kSource + "/tests/cases/csm/inv_1/nldm.json"));
    EXPECT_DOUBLE_EQ(table_load_pf(inverter, "Y", 0.010, "nldm.json"), 0.010);

    json lacking = nldm;
    lacking["pins"]["Z"].erase("capacitance");
    expect_input_error([&] { table_load_pf(lacking, "Z", 0.010, "nldm.json"); }, "nldm.json", "capacitance");
    lacking["pins"]["Z"]["capacitance"] = "2.75f";
    expect_input_error([&] { table_load_pf(lacking, "Z", 0.010, "nldm.json"); }, "nldm.json", "capacitance");
    expect_input_error([&] { table_load_pf(nldm, "Y", 0.010, "nldm.json"); }, "nldm.json", "no pin Y");
    nldm.erase("pins");
    expect_input_error([&] { table_load_pf(nldm, "Z", 0.010, "nldm.json"); }, "nldm.json", "pins");
}

// The enable arc is negative_unate for both output edges, so the group is found whatever the edges
TEST(ThreeStateTables, EnableAndDisableGroupsAreFoundForBothOutputEdges) {
    json nldm = json::parse(read_text(kEbufnCase + "/nldm.json"));
    for (const auto& [output_edge, a] : std::vector<std::pair<std::string, int>>{{"rise", 1}, {"fall", 0}}) {
        auto enable = transition_table(nldm, ebufn_model("three_state_enable", "fall", output_edge, a), "nldm.json");
        ASSERT_TRUE(enable.has_value()) << output_edge;
        EXPECT_EQ(enable->index_1.size(), 3u);
        auto disable = transition_table(nldm, ebufn_model("three_state_disable", "rise", output_edge == "rise" ? "fall" : "rise", a),
                                        "nldm.json");
        ASSERT_TRUE(disable.has_value()) << output_edge;
        EXPECT_DOUBLE_EQ(interpolate(*disable, 0.1, 0.01), 0.0);
    }
}

TEST(ThreeStateDecks, EnabledOutputStartsAtTheOtherRailOnBothSides) {
    CellSetup setup;
    setup.cell = "sky130_fd_sc_hd__ebufn_2";
    setup.netlist = "cell.spice";
    setup.ports = {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"};
    setup.power = "VPWR";
    setup.ground = "VGND";
    setup.nwell = "VPB";
    setup.pwell = "VNB";
    setup.template_dir = kSource + "/templates";
    setup.corner = read_config(kConfig).corner("tt");
    setup.model_file = "models.spice";
    InputShape shape{"exp_80p", ShapeKind::exponential, 0.08, 0, 0, 0};
    OutputLoad load{"c10f", LoadKind::capacitor, 0.010, 0, 0, 0};
    for (Side side : {Side::netlist, Side::model}) {
        std::string rising = playback_deck(setup, ebufn_model("three_state_enable", "fall", "rise", 1), shape, {{load, 1, 0.1}}, side,
                                           "model.sp", "deck").text;
        std::string falling = playback_deck(setup, ebufn_model("three_state_enable", "fall", "fall", 0), shape, {{load, 1, 0.1}}, side,
                                            "model.sp", "deck").text;
        std::string plain = playback_deck(setup, ebufn_model("combinational", "fall", "fall", 0), shape, {{load, 1, 0.1}}, side,
                                          "model.sp", "deck").text;
        EXPECT_TRUE(contains(rising, "\n.ic v(Z)=0\n")) << rising;
        EXPECT_TRUE(contains(falling, "\n.ic v(Z)=1.8\n")) << falling;
        EXPECT_FALSE(contains(plain, ".ic")) << plain;
    }
    EXPECT_THROW(playback_deck(setup, ebufn_model("three_state_disable", "rise", "fall", 1), shape, {{load, 1, 0.1}}, Side::model,
                               "model.sp", "deck"),
                 RunError);
    std::string held = release_deck(setup, ebufn_model("three_state_disable", "rise", "fall", 1), shape, 1.0, Side::netlist, "", "deck").text;
    EXPECT_TRUE(contains(held, "Vhold Z 0 0.9\n")) << held;
    EXPECT_FALSE(contains(held, "Cnear")) << held;
}

// MODEL FILES

TEST(ModelFile, CommentsStayWithTheirSubcircuit) {
    std::string text = "* title\n.param scale=1\n\n* first model\n* second line\n.subckt one in out vpwr vgnd\nR1 in out 1k\n.ends\n\n"
                       "* lone comment\n\n.SUBCKT two in out vpwr vgnd\nR1 in out 2k\n.ENDS two\n";
    ModelFile file = read_model_file_text(text, "fitted.sp");
    ASSERT_EQ(file.subcircuits.size(), 2u);
    EXPECT_EQ(file.subcircuits[0].text, "* first model\n* second line\n.subckt one in out vpwr vgnd\nR1 in out 1k\n.ends\n");
    EXPECT_EQ(file.subcircuits[1].name, "two");
    EXPECT_EQ(file.preamble, "* title\n.param scale=1\n* lone comment\n");
    EXPECT_EQ(model_file_text(file, {"two"}), file.preamble + "\n.SUBCKT two in out vpwr vgnd\nR1 in out 2k\n.ENDS two\n");
}

TEST(ModelFile, UnterminatedSubcircuitFails) {
    expect_input_error([] { read_model_file_text(".subckt one in out vpwr vgnd\nR1 in out 1k\n", "fitted.sp"); }, "fitted.sp",
                       "no .ends");
}

TEST(ModelFile, WrongPortCountFails) {
    expect_input_error([] { read_model_file_text(".subckt one in out vpwr\n.ends\n", "fitted.sp"); }, "fitted.sp:1");
}

TEST(ModelFile, SecondDefinitionFails) {
    std::string one = ".subckt one in out vpwr vgnd\nR1 in out 1k\n.ends\n";
    expect_input_error([&] { read_model_file_text(one + one, "fitted.sp"); }, "fitted.sp:4", "twice");
}

// PLAYBACK.CSV

TEST(PlaybackCsv, RowsSurviveTheRoundTrip) {
    PlaybackPoint pass = measured_point(100.25, 101.5, 80, 80.125);
    PlaybackPoint missed;
    missed.model = "m";
    missed.key = pass.key;
    missed.model_class = "single/1";
    missed.shape = "slow_fast";
    missed.load = "pi_1k";
    missed.status = "no_crossing";
    missed.reason = "model: no crossing (\"@point 0\", empty), run kept";
    PlaybackPoint released = release_point(30.5, 31.25);
    auto rows = read_playback_csv_text(playback_csv({pass, missed, released}), "playback.csv");
    ASSERT_EQ(rows.size(), 3u);
    EXPECT_EQ(rows[2].timing_type, TimingType::three_state_disable);
    EXPECT_EQ(rows[2].load, kHeldLoad);
    EXPECT_DOUBLE_EQ(*rows[2].model_delay_ps, 31.25);
    EXPECT_FALSE(rows[2].netlist_slew_ps.has_value());
    EXPECT_TRUE(rows[2].measured());
    EXPECT_EQ(rows[2].status, "pass");
    EXPECT_DOUBLE_EQ(*rows[0].netlist_delay_ps, 100.25);
    EXPECT_DOUBLE_EQ(*rows[0].model_slew_ps, 80.125);
    EXPECT_EQ(rows[0].status, "pass");
    EXPECT_FALSE(rows[1].measured());
    EXPECT_EQ(rows[1].reason, missed.reason);
}

TEST(PlaybackCsv, GarbledRowFails) {
    std::string text = playback_csv({measured_point(100, 101, 80, 80)});
    expect_input_error([&] { read_playback_csv_text(replaced(text, "100.0000", "1OO"), "playback.csv"); }, "playback.csv:2",
                       "netlist_delay_ps");
    expect_input_error([&] { read_playback_csv_text(replaced(text, ",pass,", ",fine,"), "playback.csv"); }, "playback.csv:2",
                       "status");
    expect_input_error([&] { read_playback_csv_text(replaced(text, "model,", "name,"), "playback.csv"); }, "playback.csv:1");
    expect_input_error([] { read_playback_csv_text("", "playback.csv"); }, "playback.csv", "empty");
    expect_input_error([&] { read_playback_csv_text(replaced(text, ",combinational,", ",three_state,"), "playback.csv"); },
                       "playback.csv:2", "timing_type");
}

TEST(PlaybackCsv, DisableRowWithASlewOrALoadFails) {
    std::string text = playback_csv({release_point(30, 31)});
    EXPECT_EQ(read_playback_csv_text(text, "playback.csv").size(), 1u);
    expect_input_error([&] { read_playback_csv_text(replaced(text, "held_half_vdd", "c10f"), "playback.csv"); }, "playback.csv:2",
                       "held_half_vdd");
    expect_input_error([&] { read_playback_csv_text(replaced(text, "31.0000,,", "31.0000,20.0000,"), "playback.csv"); },
                       "playback.csv:2", "no slew");
}

// HAND CHECK IN NGSPICE

// Hand check of the release figure: the current falls as 0.05 + 0.95 exp(-t / tau) of its start from
// the instant the input passes VDD/2, so it reaches 10% after tau ln 19 (294.4 ps at 100 ps). Ten per
// cent of the swing (tau ln 10, 230.3 ps) or twice tau would be far outside the 1 ps allowed.
TEST(HandCheck, ReleaseOfAnExponentialDecayIsTauLn19) {
    EbufnBench bench = make_ebufn_bench(kOneShape);
    bench.use("ebufn_2_disable", "release_rc.sp", {{"FLOOR", "0.05"}});
    Config config = read_config(bench.bench.options.config);
    CellSetup setup;
    setup.cell = "sky130_fd_sc_hd__ebufn_2";
    setup.template_dir = bench.bench.folder / "templates";
    setup.corner = config.corner("tt");
    CsmModel model = read_csm_file(bench.bench.options.csm).models.at(0);
    InputShape slow{"exp_300p", ShapeKind::exponential, 0.3, 0, 0, 0};
    Deck deck = release_deck(setup, model, slow, playback_stop_ns(slow, 0), Side::model,
                             (bench.bench.cell_dir / "csm_fitted.sp").string(), "release_hand");
    Runner runner((bench.bench.folder / "runs").string(), (bench.bench.folder / "cache").string(), 1);
    auto results = runner.run({deck}, "release hand check");
    ASSERT_TRUE(results[0].ran) << results[0].message;
    ReleaseOutcome outcome = read_release(results[0].lines);
    ASSERT_TRUE(outcome.release_s.has_value()) << outcome.reason;
    double expected_ps = 100 * std::log(19.0);
    std::cerr << "release " << *outcome.release_s * 1e12 << " ps, tau ln 19 " << expected_ps << " ps\n";
    EXPECT_NEAR(*outcome.release_s * 1e12, expected_ps, 1.0);
}
