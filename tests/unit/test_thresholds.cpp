#include <gtest/gtest.h>

#include <string>

#include "spice/deck.h"
#include "spice/thresholds.h"

using namespace stackarc;

TEST(Thresholds, SharesFollowThePercentages) {
    EXPECT_EQ(kDelayShare, 0.5);
    EXPECT_EQ(kSlewLowerShare, 0.2);
    EXPECT_EQ(kSlewUpperShare, 0.8);
    EXPECT_EQ(kSlewToRamp, 0.6);
    EXPECT_EQ(kRampStartS, 20e-12);
    EXPECT_EQ(kRampStartNs, 0.02);
}

// A 100 ps slew is a 166.7 ps ramp after 20 ps flat, as the table decks always drove it
TEST(Thresholds, RampFieldsKeepTheDeckText) {
    auto fields = input_ramp_fields();
    ASSERT_EQ(fields.size(), 2u);
    EXPECT_EQ(fields.at("RAMP_START"), "20p");
    EXPECT_EQ(fields.at("SLEW_TO_RAMP"), "0.6");
    std::string text = fill_template("PWL(0 0 {{RAMP_START}} 0 {{{RAMP_START}}+slew/{{SLEW_TO_RAMP}}} 1.8)", fields, "ramp");
    EXPECT_EQ(text, "PWL(0 0 20p 0 {20p+slew/0.6} 1.8)");
}

// Levels of a rising and a falling output at 1.8 V: the 20% point comes first on both edges
TEST(Thresholds, MeasureLevelsOfBothEdges) {
    auto rising = edge_measure_fields("Y", false, true, 1.8);
    EXPECT_EQ(rising.at("V_HALF"), "0.9");
    EXPECT_EQ(rising.at("V_FROM"), "0.36");
    EXPECT_EQ(rising.at("V_TO"), "1.44");
    auto falling = edge_measure_fields("Y", true, false, 1.8);
    EXPECT_EQ(falling.at("V_FROM"), "1.44");
    EXPECT_EQ(falling.at("V_TO"), "0.36");
    EXPECT_EQ(falling.at("INPUT_EDGE"), "rise");
    EXPECT_EQ(falling.at("OUTPUT_EDGE"), "fall");
}
