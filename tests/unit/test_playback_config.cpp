#include <gtest/gtest.h>

#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "csm/playback_config.h"
#include "playback_fixtures.h"

using namespace stackarc;
using namespace stackarc::csm;
using namespace playback_fixtures;

namespace {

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
