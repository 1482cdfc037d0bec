#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <sstream>
#include <string>

#include <nlohmann/json.hpp>

#include "commands.h"
#include "csm/csm_check.h"
#include "csm/playback.h"
#include "csm/playback_config.h"
#include "nldm/characterise.h"
#include "nldm/config.h"
#include "spice/deck.h"
#include "spice/runner.h"
#include "util/error.h"
#include "util/files.h"

using namespace stackarc;
using namespace stackarc::csm;
using nlohmann::json;
namespace fs = std::filesystem;

namespace {

const std::string kSource = STACKARC_SOURCE_DIR;
const std::string kConfig = kSource + "/config/sky130hd.toml";

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

fs::path fresh_folder(const std::string& prefix) {
    auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
    fs::path folder = fs::temp_directory_path() / (prefix + std::string(info->test_suite_name()) + "_" + info->name());
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

// Runs `action`, which must throw an InputError whose message names `file` and holds `part`
void expect_input_error(const std::function<void()>& action, const std::string& file, const std::string& part = "") {
    try {
        action();
        ADD_FAILURE() << "no error for " << file;
    } catch (const InputError& error) {
        EXPECT_TRUE(contains(error.what(), file)) << error.what();
        EXPECT_TRUE(contains(error.what(), part)) << error.what();
    }
}

const std::string kGoodPoints = R"(
[[playback.shape]]
name = "exp_80p"
kind = "exponential"
tau_ns = 0.08

[[playback.shape]]
name = "fast_slow"
kind = "two_slope"
knee = 0.4
first_ns = 0.03
second_ns = 1.2

[[playback.load]]
name = "c10f"
kind = "capacitor"
c_pf = 0.010

[[playback.load]]
name = "pi_1k"
kind = "rc_pi"
near_pf = 0.015
r_ohm = 1000
far_pf = 0.015
)";

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    size_t position = text.find(from);
    if (position == std::string::npos) throw std::runtime_error("case text lacks '" + from + "'");
    return text.replace(position, from.size(), to);
}

PlaybackConfig read_point_list(const std::string& text) { return read_playback_text(text, "points.toml"); }

void expect_bad_points(const std::string& text, const std::string& part) {
    expect_input_error([&] { read_point_list(text); }, "points.toml", part);
}

// Value of an EXP() or PWL() source at time t (s), as ngspice defines the two
double source_at(const std::string& source, double t) {
    size_t open = source.find('('), close = source.rfind(')');
    std::istringstream in(source.substr(open + 1, close - open - 1));
    std::vector<double> numbers;
    for (double value; in >> value;) numbers.push_back(value);
    if (source.rfind("EXP", 0) == 0) {
        double v1 = numbers[0], v2 = numbers[1], td1 = numbers[2], tau1 = numbers[3], td2 = numbers[4], tau2 = numbers[5];
        if (t < td1) return v1;
        double value = v1 + (v2 - v1) * (1 - std::exp(-(t - td1) / tau1));
        if (t >= td2) value += (v1 - v2) * (1 - std::exp(-(t - td2) / tau2));
        return value;
    }
    for (size_t k = 2; k + 1 < numbers.size(); k += 2)
        if (t <= numbers[k]) {
            double t0 = numbers[k - 2], v0 = numbers[k - 1], t1 = numbers[k], v1 = numbers[k + 1];
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
        }
    return numbers.back();
}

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

// POINT LIST

TEST(PlaybackConfig, CommittedListHasFiveShapesByFiveLoads) {
    PlaybackConfig config = read_playback_config(kConfig);
    ASSERT_EQ(config.shapes.size(), 5u);
    ASSERT_EQ(config.loads.size(), 5u);
    EXPECT_TRUE(config.wider.empty());
    EXPECT_DOUBLE_EQ(config.shapes[0].tau_ns, 0.02);
    EXPECT_DOUBLE_EQ(config.shapes[1].tau_ns, 0.08);
    EXPECT_DOUBLE_EQ(config.shapes[2].tau_ns, 0.3);
    EXPECT_EQ(config.shapes[3].kind, ShapeKind::two_slope);
    EXPECT_DOUBLE_EQ(config.shapes[3].knee, 0.4);
    EXPECT_DOUBLE_EQ(config.shapes[3].first_ns, 0.03);
    EXPECT_DOUBLE_EQ(config.shapes[3].second_ns, 1.2);
    EXPECT_DOUBLE_EQ(config.shapes[4].knee, 0.6);
    EXPECT_DOUBLE_EQ(config.shapes[4].first_ns, 1.0);
    EXPECT_DOUBLE_EQ(config.shapes[4].second_ns, 0.03);
    EXPECT_DOUBLE_EQ(config.loads[0].total_pf(), 0.002);
    EXPECT_DOUBLE_EQ(config.loads[2].total_pf(), 0.040);
    EXPECT_EQ(config.loads[3].kind, LoadKind::rc_pi);
    EXPECT_DOUBLE_EQ(config.loads[3].resistance_ohm, 1000);
    EXPECT_DOUBLE_EQ(config.loads[3].total_pf(), 0.030);
    EXPECT_DOUBLE_EQ(config.loads[3].drive_ohm, 0);
    EXPECT_DOUBLE_EQ(config.loads[4].total_pf(), 0.010);
    EXPECT_DOUBLE_EQ(config.loads[4].drive_ohm, 10000);
    EXPECT_DOUBLE_EQ(config.bound_pct("chain/2+"), 5.0);
}

TEST(PlaybackConfig, ShortListIsRead) {
    PlaybackConfig config = read_point_list(kGoodPoints);
    EXPECT_EQ(config.shapes.size(), 2u);
    EXPECT_EQ(config.loads.size(), 2u);
}

TEST(PlaybackConfig, UnknownShapeKindFails) {
    expect_bad_points(replaced(kGoodPoints, "\"exponential\"", "\"ramp\""), "playback.shape[0].kind");
}

TEST(PlaybackConfig, UnknownLoadKindFails) {
    expect_bad_points(replaced(kGoodPoints, "\"capacitor\"", "\"inductor\""), "playback.load[0].kind");
}

TEST(PlaybackConfig, ZeroTauFails) { expect_bad_points(replaced(kGoodPoints, "tau_ns = 0.08", "tau_ns = 0"), "tau_ns"); }

TEST(PlaybackConfig, NegativeTauFails) { expect_bad_points(replaced(kGoodPoints, "tau_ns = 0.08", "tau_ns = -0.08"), "tau_ns"); }

TEST(PlaybackConfig, ZeroLoadFails) { expect_bad_points(replaced(kGoodPoints, "c_pf = 0.010", "c_pf = 0.0"), "c_pf"); }

TEST(PlaybackConfig, NegativeWireResistanceFails) {
    expect_bad_points(replaced(kGoodPoints, "r_ohm = 1000", "r_ohm = -1000"), "r_ohm");
}

TEST(PlaybackConfig, DriveResistanceIsRead) {
    PlaybackConfig config = read_point_list(replaced(kGoodPoints, "c_pf = 0.010", "c_pf = 0.010\ndrive_ohm = 5000"));
    EXPECT_DOUBLE_EQ(config.loads[0].drive_ohm, 5000);
    EXPECT_DOUBLE_EQ(config.loads[1].drive_ohm, 0);
}

TEST(PlaybackConfig, ZeroDriveResistanceFails) {
    expect_bad_points(replaced(kGoodPoints, "c_pf = 0.010", "c_pf = 0.010\ndrive_ohm = 0"), "drive_ohm");
}

TEST(PlaybackConfig, NegativeDriveResistanceFails) {
    expect_bad_points(replaced(kGoodPoints, "c_pf = 0.010", "c_pf = 0.010\ndrive_ohm = -10"), "drive_ohm");
}

TEST(PlaybackConfig, KneeAtZeroFails) { expect_bad_points(replaced(kGoodPoints, "knee = 0.4", "knee = 0.0"), "knee"); }

TEST(PlaybackConfig, KneeAtOneFails) { expect_bad_points(replaced(kGoodPoints, "knee = 0.4", "knee = 1.0"), "knee"); }

TEST(PlaybackConfig, MissingTauFails) { expect_bad_points(replaced(kGoodPoints, "tau_ns = 0.08\n", ""), "playback.shape[0].tau_ns"); }

TEST(PlaybackConfig, MissingSecondSlopeFails) {
    expect_bad_points(replaced(kGoodPoints, "second_ns = 1.2\n", ""), "playback.shape[1].second_ns");
}

TEST(PlaybackConfig, MissingLoadListFails) {
    std::string text = kGoodPoints.substr(0, kGoodPoints.find("[[playback.load]]"));
    expect_bad_points(text, "playback.load");
}

TEST(PlaybackConfig, MissingSectionFails) { expect_bad_points("[grid]\nbase_points = 7\n", "[playback]"); }

TEST(PlaybackConfig, UnknownKeyFails) {
    expect_bad_points(replaced(kGoodPoints, "tau_ns = 0.08", "tau_ns = 0.08\nknee = 0.5"), "playback.shape[0].knee");
}

TEST(PlaybackConfig, SecondShapeOfTheSameNameFails) {
    expect_bad_points(replaced(kGoodPoints, "name = \"fast_slow\"", "name = \"exp_80p\""), "given twice");
}

TEST(PlaybackConfig, GarbledTomlFails) { expect_bad_points(kGoodPoints + "[[playback.load]\n", "points.toml"); }

TEST(PlaybackConfig, MissingFileFails) {
    expect_input_error([] { read_playback_config("/nonexistent/sky130hd.toml"); }, "/nonexistent/sky130hd.toml");
}

// WIDER BOUNDS

TEST(WiderBound, TenPercentWithReasonIsRead) {
    PlaybackConfig config = read_point_list(kGoodPoints + "[[playback.wider]]\nclass = \"chain/2+\"\npct = 10.0\n"
                                                      "reason = \"inner node coupling at 2 fF, worst 9.6%\"\n");
    EXPECT_DOUBLE_EQ(config.bound_pct("chain/2+"), 10.0);
    EXPECT_DOUBLE_EQ(config.bound_pct("single/1"), 5.0);
}

TEST(WiderBound, PastTenPercentFails) {
    expect_bad_points(kGoodPoints + "[[playback.wider]]\nclass = \"chain/2+\"\npct = 10.1\nreason = \"coupling\"\n",
                      "playback.wider[0].pct");
}

TEST(WiderBound, MissingReasonFails) {
    expect_bad_points(kGoodPoints + "[[playback.wider]]\nclass = \"chain/2+\"\npct = 8.0\n", "playback.wider[0].reason");
}

TEST(WiderBound, BlankReasonFails) {
    expect_bad_points(kGoodPoints + "[[playback.wider]]\nclass = \"chain/2+\"\npct = 8.0\nreason = \"  \"\n",
                      "playback.wider[0].reason");
}

TEST(WiderBound, BoundNotWiderThanFivePercentFails) {
    expect_bad_points(kGoodPoints + "[[playback.wider]]\nclass = \"chain/2+\"\npct = 5.0\nreason = \"coupling\"\n",
                      "playback.wider[0].pct");
}

TEST(WiderBound, OtherKeyFails) {
    expect_bad_points(kGoodPoints + "[[playback.wider]]\nclass = \"chain/2+\"\npct = 8.0\nreason = \"coupling\"\nps = 3.0\n",
                      "playback.wider[0].ps");
}

TEST(WiderBound, SecondBoundOfAClassFails) {
    std::string entry = "[[playback.wider]]\nclass = \"chain/2+\"\npct = 8.0\nreason = \"coupling\"\n";
    expect_bad_points(kGoodPoints + entry + entry, "playback.wider[1].class");
}

// INPUT WAVEFORMS
// t0 is the 20 ps flat part before the edge.

TEST(InputWaveform, ExponentialReachesSixtyThreePercentAtOneTau) {
    InputShape shape{"exp_80p", ShapeKind::exponential, 0.08, 0, 0, 0};
    double t = (0.02 + 0.08) * 1e-9;
    EXPECT_NEAR(source_at(input_source(shape, true, 1.8), t), 1.8 * 0.632121, 1e-5);
    EXPECT_NEAR(source_at(input_source(shape, false, 1.8), t), 1.8 * (1 - 0.632121), 1e-5);
    EXPECT_DOUBLE_EQ(source_at(input_source(shape, true, 1.8), 0.019e-9), 0.0);
    EXPECT_DOUBLE_EQ(source_at(input_source(shape, false, 1.8), 0.019e-9), 1.8);
    EXPECT_NEAR(input_slew_ns(shape), 0.08 * std::log(4.0), 1e-12);
    EXPECT_NEAR(input_settled_ns(shape), 0.02 + 7 * 0.08, 1e-12);
}

TEST(InputWaveform, FastSlowKneeAtFortyPercent) {
    InputShape shape{"fast_slow", ShapeKind::two_slope, 0, 0.4, 0.03, 1.2};
    double knee = (0.02 + 0.03) * 1e-9, end = (0.02 + 1.23) * 1e-9;
    EXPECT_NEAR(source_at(input_source(shape, true, 1.8), knee), 0.72, 1e-9);
    EXPECT_NEAR(source_at(input_source(shape, false, 1.8), knee), 1.08, 1e-9);
    EXPECT_NEAR(source_at(input_source(shape, true, 1.8), end), 1.8, 1e-9);
    EXPECT_NEAR(source_at(input_source(shape, false, 1.8), end), 0.0, 1e-9);
    // 20% at 15 ps, 80% at 30 ps + 1.2 ns * 40/60
    EXPECT_NEAR(input_slew_ns(shape), 0.83 - 0.015, 1e-12);
    EXPECT_NEAR(input_settled_ns(shape), 1.25, 1e-12);
}

TEST(InputWaveform, SlowFastKneeAtSixtyPercent) {
    InputShape shape{"slow_fast", ShapeKind::two_slope, 0, 0.6, 1.0, 0.03};
    double knee = (0.02 + 1.0) * 1e-9;
    EXPECT_NEAR(source_at(input_source(shape, true, 1.8), knee), 1.08, 1e-9);
    EXPECT_NEAR(source_at(input_source(shape, false, 1.8), knee), 0.72, 1e-9);
    // 20% at 1/3 ns, 80% at 1 ns + 15 ps
    EXPECT_NEAR(input_slew_ns(shape), 1.015 - 1.0 / 3.0, 1e-12);
}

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
    point.timing_type = kThreeStateDisable;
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

const std::string kEbufnCase = kSource + "/tests/cases/csm/ebufn_2";

CsmModel ebufn_model(const std::string& timing_type, const std::string& input_edge, const std::string& output_edge, int a) {
    CsmModel model;
    model.name = "m";
    model.related_pin = "TE_B";
    model.pin = "Z";
    model.timing_type = timing_type;
    model.side = {{"A", a}};
    model.when = a ? "A" : "!A";
    model.input_edge = input_edge;
    model.output_edge = output_edge;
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
        auto enable = transition_table(nldm, ebufn_model(kThreeStateEnable, "fall", output_edge, a), "nldm.json");
        ASSERT_TRUE(enable.has_value()) << output_edge;
        EXPECT_EQ(enable->index_1.size(), 3u);
        auto disable = transition_table(nldm, ebufn_model(kThreeStateDisable, "rise", output_edge == "rise" ? "fall" : "rise", a),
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
        std::string rising = playback_deck(setup, ebufn_model(kThreeStateEnable, "fall", "rise", 1), shape, {{load, 1, 0.1}}, side,
                                           "model.sp", "deck").text;
        std::string falling = playback_deck(setup, ebufn_model(kThreeStateEnable, "fall", "fall", 0), shape, {{load, 1, 0.1}}, side,
                                            "model.sp", "deck").text;
        std::string plain = playback_deck(setup, ebufn_model(kCombinational, "fall", "fall", 0), shape, {{load, 1, 0.1}}, side,
                                          "model.sp", "deck").text;
        EXPECT_TRUE(contains(rising, "\n.ic v(Z)=0\n")) << rising;
        EXPECT_TRUE(contains(falling, "\n.ic v(Z)=1.8\n")) << falling;
        EXPECT_FALSE(contains(plain, ".ic")) << plain;
    }
    EXPECT_THROW(playback_deck(setup, ebufn_model(kThreeStateDisable, "rise", "fall", 1), shape, {{load, 1, 0.1}}, Side::model,
                               "model.sp", "deck"),
                 RunError);
    std::string held = release_deck(setup, ebufn_model(kThreeStateDisable, "rise", "fall", 1), shape, 1.0, Side::netlist, "", "deck").text;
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
    EXPECT_EQ(rows[2].timing_type, kThreeStateDisable);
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

// CHECK-CSM

namespace {

struct Outcome {
    int status;
    std::string report;
};

class CheckCsm : public ::testing::Test {
protected:
    void SetUp() override {
        folder_ = fresh_folder("stackarc_");
        cell_dir_ = folder_ / "cells" / "tt" / "test_nand2";
        fs::create_directories(cell_dir_);
        options_.config = kConfig;
        options_.pending = (folder_ / "pending").string();
        options_.csm = {(cell_dir_ / "csm.json").string()};
        points_ = read_playback_config(kConfig);

        auto model = [](const std::string& name, const std::string& related, const std::string& other,
                        const std::string& edge, const std::string& model_class, const std::string& status) {
            return json{{"name", name},
                        {"related_pin", related},
                        {"pin", "Y"},
                        {"timing_type", "combinational"},
                        {"state", 0},
                        {"side", {{other, 1}}},
                        {"when", other},
                        {"input_edge", edge},
                        {"output_edge", edge == "rise" ? "fall" : "rise"},
                        {"class", model_class},
                        {"status", status},
                        {"reason", status == "fitted" ? "" : "the fit is not built"}};
        };
        csm_ = {{"cell", "test_nand2"},
                {"corner", "tt"},
                {"vdd", 1.8},
                {"netlist", "test_nand2.spice"},
                {"ports", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}},
                {"power", "VPWR"},
                {"ground", "VGND"},
                {"nwell", "VPB"},
                {"pwell", "VNB"},
                {"models",
                 {model("nand2_a_rise", "A", "B", "rise", "single/1", "fitted"),
                  model("nand2_b_rise", "B", "A", "rise", "chain/2+", "fitted"),
                  model("nand2_a_fall", "A", "B", "fall", "single/1", "not_built")}}};
        for (const char* name : {"nand2_a_rise", "nand2_b_rise"}) {
            const json& entry = name == std::string("nand2_a_rise") ? csm_["models"][0] : csm_["models"][1];
            for (const auto& shape : points_.shapes)
                for (const auto& load : points_.loads) {
                    PlaybackPoint point;
                    point.model = name;
                    point.key = "csm:test_nand2/" + entry["related_pin"].get<std::string>() + "->Y/" +
                                entry["when"].get<std::string>() + "/rise";
                    point.model_class = entry["class"];
                    point.shape = shape.name;
                    point.load = load.name;
                    point.netlist_delay_ps = 100;
                    point.model_delay_ps = 101;
                    point.netlist_slew_ps = 80;
                    point.model_slew_ps = 81;
                    judge(point);
                    rows_.push_back(point);
                }
        }
        written_ = {"nand2_a_rise", "nand2_b_rise"};
        pending_ = "csm:*   an arc left out is named here\ncsm:test_nand2/A->Y/B/fall   the fit is not built\n";
    }

    PlaybackPoint& row(const std::string& model, const std::string& shape, const std::string& load) {
        for (auto& point : rows_)
            if (point.model == model && point.shape == shape && point.load == load) return point;
        throw std::runtime_error("no such row");
    }

    void set_row(PlaybackPoint& point, double model_delay) {
        point.model_delay_ps = model_delay;
        judge(point);
    }

    void write_files() {
        write_if_changed((cell_dir_ / "csm.json").string(), csm_.dump(1));
        write_if_changed((cell_dir_ / "playback.csv").string(), playback_csv(rows_));
        std::string models = "* stackarc models of test_nand2\n";
        for (const auto& name : written_) models += "\n* " + name + "\n.subckt " + name + " in out vpwr vgnd\nR1 in out 1k\n.ends\n";
        write_if_changed((cell_dir_ / "csm.sp").string(), models);
        write_if_changed((cell_dir_ / "csm_fitted.sp").string(), fitted_.empty() ? models : fitted_);
        write_if_changed(options_.pending, pending_);
    }

    Outcome run() {
        write_files();
        std::ostringstream report;
        int status = check_csm(options_, report);
        return {status, report.str()};
    }

    fs::path folder_, cell_dir_;
    CheckCsmOptions options_;
    PlaybackConfig points_;
    json csm_;
    std::vector<PlaybackPoint> rows_;
    std::vector<std::string> written_;
    std::string fitted_;  // csm_fitted.sp when it differs from csm.sp
    std::string pending_;
};

}  // namespace

TEST_F(CheckCsm, EveryModelWrittenOrPendingPasses) {
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 0) << outcome.report;
    EXPECT_TRUE(contains(outcome.report, "check-csm: 1 cells, 3 models: 2 written, 1 pending, 0 missing; "
                                         "0 written points"))
        << outcome.report;
}

TEST_F(CheckCsm, OmittedModelNamedOnPendingListPasses) {
    written_ = {"nand2_a_rise"};
    set_row(row("nand2_b_rise", "slow_fast", "c2f"), 108);
    pending_ += "csm:test_nand2/B->Y/A/rise   delay misses by 8% at slow_fast, 2 fF\n";
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 0) << outcome.report;
    EXPECT_TRUE(contains(outcome.report, "1 written, 2 pending, 0 missing")) << outcome.report;
}

TEST_F(CheckCsm, OmittedModelNotNamedFails) {
    written_ = {"nand2_a_rise"};
    set_row(row("nand2_b_rise", "slow_fast", "c2f"), 108);
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "missing model: csm:test_nand2/B->Y/A/rise is not in csm.sp and has no pending row "
                                         "(missed at slow_fast/c2f: delay +8.00% (+8.00 ps)"))
        << outcome.report;
}

// Every model of the cell is fitted wherever the check runs, so a status outside the three fails
TEST_F(CheckCsm, UnknownModelStatusFails) {
    csm_["models"][1]["status"] = "outside_ci_list";
    write_files();
    std::ostringstream report;
    expect_input_error([&] { check_csm(options_, report); }, "csm.json", "status 'outside_ci_list' is not fitted, not_built or failed");
}

TEST_F(CheckCsm, NotBuiltModelWithoutPendingRowFails) {
    pending_ = "csm:*   an arc left out is named here\n";
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "missing model: csm:test_nand2/A->Y/B/fall is not in csm.sp and has no pending row "
                                         "(not built: the fit is not built)"))
        << outcome.report;
}

TEST_F(CheckCsm, WildcardRowExcusesNothing) {
    written_ = {"nand2_a_rise"};
    pending_ += "csm:test_nand2/*   every model of the cell\ncsm:test_nand2/B->Y/*   every model of the pair\n";
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "missing model: csm:test_nand2/B->Y/A/rise")) << outcome.report;
}

TEST_F(CheckCsm, StaleRowOfWrittenModelFails) {
    pending_ += "csm:test_nand2/A->Y/B/rise   delay misses by 6%\n";
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "stale pending row: csm:test_nand2/A->Y/B/rise names a model written in csm.sp"))
        << outcome.report;
}

TEST_F(CheckCsm, RowNamingNoModelFails) {
    pending_ += "csm:test_nand2/A->Y/!B/rise   no such state\n";
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "stale pending row: csm:test_nand2/A->Y/!B/rise names no model")) << outcome.report;
}

TEST_F(CheckCsm, RowOfAnotherCellIsLeftAlone) {
    pending_ += "csm:test_inv/A->Y/always/rise   another cell\n";
    EXPECT_EQ(run().status, 0);
}

TEST_F(CheckCsm, MissingCrossingOfWrittenModelFails) {
    PlaybackPoint& point = row("nand2_a_rise", "exp_300p", "c40f");
    point.model_delay_ps.reset();
    point.model_slew_ps.reset();
    point.status = "no_crossing";
    point.reason = "model: no crossing (no result line) after 2 stop doublings";
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "written model over its bound: csm:test_nand2/A->Y/B/rise at exp_300p/c40f: no_crossing"))
        << outcome.report;
}

TEST_F(CheckCsm, WrittenPointJustInsideItsBoundPasses) {
    set_row(row("nand2_a_rise", "exp_20p", "c2f"), 104.99);
    EXPECT_EQ(run().status, 0);
}

// The status column says pass, but the numbers are over the bound: the check judges the numbers
TEST_F(CheckCsm, WrittenPointJustPastItsBoundFails) {
    PlaybackPoint& point = row("nand2_a_rise", "exp_20p", "c2f");
    point.model_delay_ps = 105.01;
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "exp_20p/c2f: delay +5.01% (+5.01 ps)")) << outcome.report;
}

TEST_F(CheckCsm, WiderBoundOfItsClassApplies) {
    std::string config = (folder_ / "wider.toml").string();
    write_if_changed(config, kGoodPoints + "[[playback.wider]]\nclass = \"chain/2+\"\npct = 10.0\nreason = \"coupling\"\n");
    options_.config = config;
    for (const char* shape : {"exp_80p", "fast_slow"})
        for (const char* load : {"c10f", "pi_1k"}) row("nand2_b_rise", shape, load).bound_pct = 10.0;
    rows_.erase(std::remove_if(rows_.begin(), rows_.end(),
                               [](const PlaybackPoint& point) {
                                   return (point.shape != "exp_80p" && point.shape != "fast_slow") ||
                                          (point.load != "c10f" && point.load != "pi_1k");
                               }),
                rows_.end());
    set_row(row("nand2_b_rise", "exp_80p", "c10f"), 110.0);
    EXPECT_EQ(run().status, 0);

    row("nand2_b_rise", "exp_80p", "c10f").model_delay_ps = 110.1;
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "bound 10% or 2 ps")) << outcome.report;
}

TEST_F(CheckCsm, WrittenModelWithoutAPointFails) {
    rows_.erase(rows_.begin());
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "written model not played back: csm:test_nand2/A->Y/B/rise has no row at exp_20p/c2f"))
        << outcome.report;
}

TEST_F(CheckCsm, FittedModelMissingFromPlaybackCsvFails) {
    written_ = {"nand2_a_rise"};
    rows_.erase(std::remove_if(rows_.begin(), rows_.end(), [](const PlaybackPoint& point) { return point.model == "nand2_b_rise"; }),
                rows_.end());
    pending_ += "csm:test_nand2/B->Y/A/rise   not played back\n";
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "fitted model not played back: csm:test_nand2/B->Y/A/rise has no row in playback.csv"))
        << outcome.report;
}

TEST_F(CheckCsm, WrittenModelThatIsNotFittedFails) {
    written_.push_back("nand2_a_fall");
    pending_ = "csm:*   an arc left out is named here\n";
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "foreign model: test_nand2 nand2_a_fall")) << outcome.report;
}

TEST_F(CheckCsm, MissingCsmJsonFails) {
    write_files();
    fs::remove(cell_dir_ / "csm.json");
    std::ostringstream report;
    expect_input_error([&] { check_csm(options_, report); }, (cell_dir_ / "csm.json").string());
}

TEST_F(CheckCsm, GarbledCsmJsonFails) {
    write_files();
    write_if_changed((cell_dir_ / "csm.json").string(), csm_.dump().substr(0, 200));
    std::ostringstream report;
    expect_input_error([&] { check_csm(options_, report); }, (cell_dir_ / "csm.json").string(), "JSON");
}

TEST_F(CheckCsm, CsmJsonWithoutStatusFails) {
    csm_["models"][1].erase("status");
    std::ostringstream report;
    write_files();
    expect_input_error([&] { check_csm(options_, report); }, (cell_dir_ / "csm.json").string(), "status");
}

TEST_F(CheckCsm, MissingPlaybackCsvFails) {
    write_files();
    fs::remove(cell_dir_ / "playback.csv");
    std::ostringstream report;
    expect_input_error([&] { check_csm(options_, report); }, (cell_dir_ / "playback.csv").string());
}

TEST_F(CheckCsm, GarbledPlaybackCsvFails) {
    write_files();
    std::string text = read_text((cell_dir_ / "playback.csv").string());
    write_if_changed((cell_dir_ / "playback.csv").string(), text.substr(0, text.size() / 2));
    std::ostringstream report;
    expect_input_error([&] { check_csm(options_, report); }, (cell_dir_ / "playback.csv").string());
}

TEST_F(CheckCsm, PlaybackCsvOfAnotherModelListFails) {
    rows_.front().model = "nand2_c_rise";
    write_files();
    std::ostringstream report;
    expect_input_error([&] { check_csm(options_, report); }, (cell_dir_ / "playback.csv").string(), "nand2_c_rise");
}

TEST_F(CheckCsm, WrittenModelThatDiffersFromThePlayedOneFails) {
    fitted_ = "* stackarc models of test_nand2\n";
    for (const auto& name : written_) fitted_ += "\n* " + name + "\n.subckt " + name + " in out vpwr vgnd\nR1 in out 2k\n.ends\n";
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "written model differs from the one played back: csm:test_nand2/A->Y/B/rise"))
        << outcome.report;
}

TEST_F(CheckCsm, MissingFittedModelFileFails) {
    write_files();
    fs::remove(cell_dir_ / "csm_fitted.sp");
    std::ostringstream report;
    expect_input_error([&] { check_csm(options_, report); }, (cell_dir_ / "csm_fitted.sp").string());
}

TEST_F(CheckCsm, MissingCsmSpFails) {
    write_files();
    fs::remove(cell_dir_ / "csm.sp");
    std::ostringstream report;
    expect_input_error([&] { check_csm(options_, report); }, (cell_dir_ / "csm.sp").string());
}

TEST_F(CheckCsm, GarbledCsmSpFails) {
    write_files();
    write_if_changed((cell_dir_ / "csm.sp").string(), ".subckt nand2_a_rise in out vpwr vgnd\nR1 in out 1k\n");
    std::ostringstream report;
    expect_input_error([&] { check_csm(options_, report); }, (cell_dir_ / "csm.sp").string(), "no .ends");
}

TEST_F(CheckCsm, MissingPendingListFails) {
    write_files();
    options_.pending = (folder_ / "absent_pending").string();
    std::ostringstream report;
    EXPECT_ANY_THROW(check_csm(options_, report));
}

// A disable model of the same cell, played back with its output held: five rows, one a shape
class CheckCsmDisable : public CheckCsm {
protected:
    void SetUp() override {
        CheckCsm::SetUp();
        csm_["models"].push_back({{"name", "nand2_b_release"},
                                  {"related_pin", "B"},
                                  {"pin", "Y"},
                                  {"timing_type", kThreeStateDisable},
                                  {"state", 0},
                                  {"side", {{"A", 1}}},
                                  {"when", "A"},
                                  {"input_edge", "fall"},
                                  {"output_edge", "rise"},
                                  {"class", "chain/2+"},
                                  {"status", "fitted"},
                                  {"reason", ""}});
        for (const auto& shape : points_.shapes) {
            PlaybackPoint point;
            point.model = "nand2_b_release";
            point.key = "csm:test_nand2/B->Y/A/fall";
            point.model_class = "chain/2+";
            point.timing_type = kThreeStateDisable;
            point.shape = shape.name;
            point.load = kHeldLoad;
            point.netlist_delay_ps = 100;
            point.model_delay_ps = 101;
            judge(point);
            rows_.push_back(point);
        }
        written_.push_back("nand2_b_release");
    }
};

TEST_F(CheckCsmDisable, WrittenWithOneHeldPointAShapePasses) {
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 0) << outcome.report;
    EXPECT_TRUE(contains(outcome.report, "4 models: 3 written, 1 pending, 0 missing")) << outcome.report;
}

TEST_F(CheckCsmDisable, ReleaseJustPastItsBoundFails) {
    row("nand2_b_release", "exp_300p", kHeldLoad).model_delay_ps = 104.99;
    EXPECT_EQ(run().status, 0);
    row("nand2_b_release", "exp_300p", kHeldLoad).model_delay_ps = 105.01;
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "written model over its bound: csm:test_nand2/B->Y/A/fall at exp_300p/held_half_vdd: "
                                         "release +5.01% (+5.01 ps)"))
        << outcome.report;
}

// A wider bound of the model's class does not reach its disable points
TEST_F(CheckCsmDisable, WiderBoundOfItsClassDoesNotApply) {
    std::string config = (folder_ / "wider.toml").string();
    write_if_changed(config, read_text(kConfig) + "\n[[playback.wider]]\nclass = \"chain/2+\"\npct = 10.0\nreason = \"coupling\"\n");
    options_.config = config;
    for (auto& point : rows_)
        if (point.model == "nand2_b_rise") point.bound_pct = 10.0;
    row("nand2_b_release", "exp_20p", kHeldLoad).model_delay_ps = 107;
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "exp_20p/held_half_vdd: release +7.00% (+7.00 ps), bound 5% or 2 ps")) << outcome.report;
}

TEST_F(CheckCsmDisable, MissingHeldPointFails) {
    rows_.pop_back();
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "written model not played back: csm:test_nand2/B->Y/A/fall has no row at slow_fast/held_half_vdd"))
        << outcome.report;
}

TEST_F(CheckCsmDisable, RowOfAnotherTimingTypeFails) {
    rows_.back().timing_type = kThreeStateEnable;
    rows_.back().load = "c2f";
    rows_.back().netlist_slew_ps = 80;
    rows_.back().model_slew_ps = 80;
    write_files();
    std::ostringstream report;
    expect_input_error([&] { check_csm(options_, report); }, (cell_dir_ / "playback.csv").string(), "timing type");
}

// PLAYBACK IN NGSPICE
// The test models of tests/cases/csm/inv_1 put the extracted inv_1 behind the model ports: the
// rise model is the cell itself, the fall model carries 10 fF more at its output.

namespace {

struct Bench {
    fs::path folder;
    PlaybackOptions options;
    fs::path cell_dir;
};

Bench make_bench(const std::string& points) {
    if (!std::getenv("PDK_ROOT")) throw std::runtime_error("PDK_ROOT is not set");
    Bench bench;
    bench.folder = fresh_folder("stackarc_");
    fs::create_directories(bench.folder / "config");
    fs::copy(kSource + "/templates", bench.folder / "templates");
    std::string config = read_text(kConfig);
    config = config.substr(0, config.find("# PLAYBACK")) + points;
    write_if_changed((bench.folder / "config" / "sky130hd.toml").string(), config);

    bench.cell_dir = bench.folder / "cells" / "tt" / "sky130_fd_sc_hd__inv_1";
    fs::path work = bench.folder / "work";
    std::string netlist = kSource + "/tests/cases/netlists/sky130_fd_sc_hd__inv_1.spice";
    json csm = json::parse(read_text(kSource + "/tests/cases/csm/inv_1/csm.json"));
    csm["netlist"] = netlist;
    write_if_changed((bench.cell_dir / "csm.json").string(), csm.dump(1));
    write_if_changed((bench.cell_dir / "csm_fitted.sp").string(),
                     fill_template(read_text(kSource + "/tests/cases/csm/inv_1/csm_fitted.sp"),
                                   {{"MODEL_FILE", (work / "models" / "tt.spice").string()}, {"NETLIST", netlist}},
                                   "csm_fitted.sp"));

    bench.options.csm = (bench.cell_dir / "csm.json").string();
    bench.options.nldm = kSource + "/tests/cases/csm/inv_1/nldm.json";
    bench.options.config = (bench.folder / "config" / "sky130hd.toml").string();
    bench.options.corner = "tt";
    bench.options.work = work.string();
    bench.options.jobs = 1;
    return bench;
}

}  // namespace

TEST(PlaybackRuns, PassThroughModelMatchesAndSlowedModelMisses) {
    Bench bench = make_bench(kGoodPoints);
    ASSERT_EQ(run_playback(bench.options), 0);

    auto rows = read_playback_csv((bench.cell_dir / "playback.csv").string());
    ASSERT_EQ(rows.size(), 8u);
    for (const auto& row : rows) {
        ASSERT_TRUE(row.measured()) << row.model << " " << row.shape << "/" << row.load << ": " << row.reason;
        if (row.model == "inv_1_a_rise") {
            EXPECT_EQ(row.status, "pass") << row.reason;
            EXPECT_NEAR(*row.model_delay_ps, *row.netlist_delay_ps, 0.1) << row.shape << "/" << row.load;
            EXPECT_NEAR(*row.model_slew_ps, *row.netlist_slew_ps, 0.1) << row.shape << "/" << row.load;
            EXPECT_GT(*row.netlist_delay_ps, 10.0);
        } else {
            EXPECT_EQ(row.status, "miss");
            EXPECT_GT(*row.model_delay_ps, *row.netlist_delay_ps + 2.0);
        }
    }
    ModelFile written = read_model_file((bench.cell_dir / "csm.sp").string());
    ASSERT_EQ(written.subcircuits.size(), 1u);
    EXPECT_EQ(written.subcircuits[0].name, "inv_1_a_rise");
    EXPECT_TRUE(contains(written.subcircuits[0].text, "* A->Y/always/rise: the extracted cell unchanged\n"));

    // check-csm on the same folder
    CheckCsmOptions check;
    check.config = bench.options.config;
    check.pending = (bench.folder / "pending").string();
    check.csm = {bench.options.csm};
    write_if_changed(check.pending, "csm:*   an arc left out is named here\n");
    std::ostringstream report;
    EXPECT_EQ(check_csm(check, report), 1) << report.str();
    EXPECT_TRUE(contains(report.str(), "missing model: csm:sky130_fd_sc_hd__inv_1/A->Y/always/fall")) << report.str();
    write_if_changed(check.pending, "csm:sky130_fd_sc_hd__inv_1/A->Y/always/fall   10 fF slower, misses by 77 ps\n");
    report.str("");
    EXPECT_EQ(check_csm(check, report), 0) << report.str();
}

// A model whose output is held at its start level never crosses: after two stop doublings the
// point is a miss with that reason and no value.
TEST(PlaybackRuns, ModelThatNeverSwitchesHasNoCrossing) {
    Bench bench = make_bench("[[playback.shape]]\nname = \"exp_80p\"\nkind = \"exponential\"\ntau_ns = 0.08\n\n"
                             "[[playback.load]]\nname = \"c10f\"\nkind = \"capacitor\"\nc_pf = 0.010\n");
    std::string fitted = read_text((bench.cell_dir / "csm_fitted.sp").string());
    write_if_changed((bench.cell_dir / "csm_fitted.sp").string(),
                     replaced(fitted, "Cslow out vgnd 10f", "Rhold out vgnd 10"));
    ASSERT_EQ(run_playback(bench.options), 0);

    auto rows = read_playback_csv((bench.cell_dir / "playback.csv").string());
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].status, "pass");
    EXPECT_EQ(rows[1].model, "inv_1_a_fall");
    EXPECT_EQ(rows[1].status, "no_crossing");
    EXPECT_FALSE(rows[1].model_delay_ps.has_value());
    EXPECT_TRUE(contains(rows[1].reason, "model: no crossing")) << rows[1].reason;
    EXPECT_TRUE(contains(rows[1].reason, "after 2 stop doublings")) << rows[1].reason;
}

// A model whose error sits in its input row (10 fF too much at its input) is unseen with the ideal
// source and caught when the input is driven through 10 kOhm, because the delay is taken from the
// source.
TEST(PlaybackRuns, InputCapacitanceShowsThroughTheDriveResistance) {
    Bench bench = make_bench("[[playback.shape]]\nname = \"exp_80p\"\nkind = \"exponential\"\ntau_ns = 0.08\n\n"
                             "[[playback.load]]\nname = \"c10f\"\nkind = \"capacitor\"\nc_pf = 0.010\n\n"
                             "[[playback.load]]\nname = \"c10f_drive10k\"\nkind = \"capacitor\"\nc_pf = 0.010\n"
                             "drive_ohm = 10000\n");
    std::string fitted = read_text((bench.cell_dir / "csm_fitted.sp").string());
    write_if_changed((bench.cell_dir / "csm_fitted.sp").string(), replaced(fitted, "Cslow out vgnd 10f", "Cslow in vgnd 10f"));
    ASSERT_EQ(run_playback(bench.options), 0);

    auto rows = read_playback_csv((bench.cell_dir / "playback.csv").string());
    ASSERT_EQ(rows.size(), 4u);
    for (const auto& row : rows) {
        ASSERT_TRUE(row.measured()) << row.model << " " << row.load << ": " << row.reason;
        bool caught = row.model == "inv_1_a_fall" && row.load == "c10f_drive10k";
        EXPECT_EQ(row.status, caught ? "miss" : "pass") << row.model << " " << row.load;
        if (row.load == "c10f_drive10k" && row.model == "inv_1_a_rise") {
            EXPECT_GT(*row.netlist_delay_ps, 20.0);  // the drive resistance is in the delay
        }
    }
}

// Without a transition table the time step is unknown, so the model misses and nothing is run
TEST(PlaybackRuns, ModelWithoutTransitionTableMisses) {
    Bench bench = make_bench(kGoodPoints);
    json nldm = json::parse(read_text(bench.options.nldm));
    nldm["arcs"] = json::array();
    bench.options.nldm = (bench.folder / "nldm.json").string();
    write_if_changed(bench.options.nldm, nldm.dump());
    ASSERT_EQ(run_playback(bench.options), 0);

    auto rows = read_playback_csv((bench.cell_dir / "playback.csv").string());
    ASSERT_EQ(rows.size(), 8u);
    for (const auto& row : rows) {
        EXPECT_EQ(row.status, "miss");
        EXPECT_FALSE(row.measured());
        EXPECT_TRUE(contains(row.reason, "transition table of A->Y")) << row.reason;
    }
    EXPECT_TRUE(read_model_file((bench.cell_dir / "csm.sp").string()).subcircuits.empty());
}

TEST(PlaybackRuns, CsmJsonOfAnotherCornerFails) {
    Bench bench = make_bench(kGoodPoints);
    bench.options.corner = "ss";
    EXPECT_THROW(run_playback(bench.options), InputError);
    bench.options.corner = "tt";
    json csm = json::parse(read_text(bench.options.csm));
    csm["corner"] = "ff";
    write_if_changed(bench.options.csm, csm.dump());
    expect_input_error([&] { run_playback(bench.options); }, bench.options.csm, "corner ff");
}

// THREE-STATE PLAYBACK IN NGSPICE
// The models of tests/cases/csm/ebufn_2 put the extracted ebufn_2 behind the model ports, the
// disable one behind an ideal delay line on TE_B, so that its release comes exactly the line's delay
// late. release_rc.sp holds a current that decays with a known time constant.

namespace {

const std::string kOneShape = "[[playback.shape]]\nname = \"exp_80p\"\nkind = \"exponential\"\ntau_ns = 0.08\n\n"
                              "[[playback.load]]\nname = \"c10f\"\nkind = \"capacitor\"\nc_pf = 0.010\n";

struct EbufnBench {
    Bench bench;
    std::string netlist, model_file;

    // Keeps the one model of csm.json named `model` and writes `fitted` with its fields filled
    void use(const std::string& model, const std::string& fitted, const std::map<std::string, std::string>& fields) const {
        json csm = json::parse(read_text(kEbufnCase + "/csm.json"));
        csm["netlist"] = netlist;
        json kept = json::array();
        for (const auto& entry : csm["models"])
            if (entry["name"] == model) kept.push_back(entry);
        csm["models"] = kept;
        write_if_changed(bench.options.csm, csm.dump(1));
        std::map<std::string, std::string> all = fields;
        all["MODEL_FILE"] = model_file;
        all["NETLIST"] = netlist;
        std::string text = read_text(kEbufnCase + "/" + fitted);
        for (auto field = all.begin(); field != all.end();)
            field = text.find("{{" + field->first + "}}") == std::string::npos ? all.erase(field) : std::next(field);
        write_if_changed((bench.cell_dir / "csm_fitted.sp").string(), fill_template(text, all, fitted));
    }

    std::vector<PlaybackPoint> play() const {
        if (run_playback(bench.options) != 0) throw std::runtime_error("playback failed");
        return read_playback_csv((bench.cell_dir / "playback.csv").string());
    }
};

EbufnBench make_ebufn_bench(const std::string& points) {
    if (!std::getenv("PDK_ROOT")) throw std::runtime_error("PDK_ROOT is not set");
    EbufnBench result;
    Bench& bench = result.bench;
    bench.folder = fresh_folder("stackarc_");
    fs::create_directories(bench.folder / "config");
    fs::copy(kSource + "/templates", bench.folder / "templates");
    std::string config = read_text(kConfig);
    write_if_changed((bench.folder / "config" / "sky130hd.toml").string(), config.substr(0, config.find("# PLAYBACK")) + points);
    bench.cell_dir = bench.folder / "cells" / "tt" / "sky130_fd_sc_hd__ebufn_2";
    fs::path work = bench.folder / "work";
    result.netlist = kSource + "/tests/cases/netlists/sky130_fd_sc_hd__ebufn_2.spice";
    result.model_file = (work / "models" / "tt.spice").string();
    bench.options.csm = (bench.cell_dir / "csm.json").string();
    bench.options.nldm = kEbufnCase + "/nldm.json";
    bench.options.config = (bench.folder / "config" / "sky130hd.toml").string();
    bench.options.corner = "tt";
    bench.options.work = work.string();
    bench.options.jobs = 1;
    return result;
}

}  // namespace

// The enabled output starts at the other rail on both sides (.ic), so the cell behind the model
// ports gives the netlist's figures
TEST(ThreeStatePlayback, EnabledPassThroughMatchesTheNetlist) {
    EbufnBench bench = make_ebufn_bench(kOneShape);
    bench.use("ebufn_2_enable", "csm_fitted.sp", {{"DELAY", "1p"}});
    auto rows = bench.play();
    ASSERT_EQ(rows.size(), 1u);
    ASSERT_TRUE(rows[0].measured()) << rows[0].reason;
    EXPECT_EQ(rows[0].status, "pass") << rows[0].reason;
    EXPECT_EQ(rows[0].timing_type, kThreeStateEnable);
    EXPECT_NEAR(*rows[0].model_delay_ps, *rows[0].netlist_delay_ps, 0.1);
    EXPECT_NEAR(*rows[0].model_slew_ps, *rows[0].netlist_slew_ps, 0.1);
    EXPECT_GT(*rows[0].netlist_delay_ps, 10.0);
}

// The delay line moves the model's release by exactly its delay. With the netlist's release R from a
// first run, a delay just past max(5% of R, 2 ps) misses and one just inside passes.
TEST(ThreeStatePlayback, ReleaseJustPastTheBoundMissesAndJustInsidePasses) {
    EbufnBench bench = make_ebufn_bench(kOneShape);
    bench.use("ebufn_2_disable", "csm_fitted.sp", {{"DELAY", "10p"}});
    auto rows = bench.play();
    ASSERT_EQ(rows.size(), 1u);
    ASSERT_TRUE(rows[0].measured()) << rows[0].reason;
    EXPECT_EQ(rows[0].load, kHeldLoad);
    double release = *rows[0].netlist_delay_ps;
    EXPECT_GT(release, 5.0);
    EXPECT_NEAR(*rows[0].model_delay_ps - release, 10.0, 0.05);
    EXPECT_EQ(rows[0].status, "miss");

    double bound = bound_of(release, kBoundPct, kBoundFloorPs);
    bench.use("ebufn_2_disable", "csm_fitted.sp", {{"DELAY", spice_number((bound + 0.1) * 1e-12)}});
    rows = bench.play();
    ASSERT_TRUE(rows[0].measured()) << rows[0].reason;
    EXPECT_DOUBLE_EQ(*rows[0].netlist_delay_ps, release);
    EXPECT_EQ(rows[0].status, "miss") << *rows[0].model_delay_ps << " against " << release << " bound " << bound;
    EXPECT_TRUE(contains(rows[0].reason, "release +")) << rows[0].reason;
    EXPECT_TRUE(read_model_file((bench.bench.cell_dir / "csm.sp").string()).subcircuits.empty());

    bench.use("ebufn_2_disable", "csm_fitted.sp", {{"DELAY", spice_number((bound - 0.1) * 1e-12)}});
    rows = bench.play();
    EXPECT_EQ(rows[0].status, "pass") << rows[0].reason;
    EXPECT_EQ(read_model_file((bench.bench.cell_dir / "csm.sp").string()).subcircuits.size(), 1u);
}

TEST(ThreeStatePlayback, CurrentThatStaysAtThirtyPercentMisses) {
    EbufnBench bench = make_ebufn_bench(kOneShape);
    bench.use("ebufn_2_disable", "release_rc.sp", {{"FLOOR", "0.3"}});
    auto rows = bench.play();
    ASSERT_EQ(rows.size(), 1u);
    EXPECT_EQ(rows[0].status, "no_crossing");
    EXPECT_TRUE(rows[0].netlist_delay_ps.has_value());
    EXPECT_FALSE(rows[0].model_delay_ps.has_value());
    EXPECT_TRUE(contains(rows[0].reason, "model: output current never falls to 10% of its value before the edge (30.0% of it"))
        << rows[0].reason;
}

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
