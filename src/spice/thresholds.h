#pragma once

#include <map>
#include <string>

namespace stackarc {

// MEASUREMENT THRESHOLDS
// Per cent of VDD, as the Liberty header states them. Delay runs between the 50% crossings and
// transition is the 20 to 80% time, both edges alike.
constexpr int kDelayThresholdPct = 50;
constexpr int kSlewLowerPct = 20;
constexpr int kSlewUpperPct = 80;

constexpr double kDelayShare = kDelayThresholdPct / 100.0;
constexpr double kSlewLowerShare = kSlewLowerPct / 100.0;
constexpr double kSlewUpperShare = kSlewUpperPct / 100.0;

// The output of a disable edge is held at mid-rail, so that neither rail's current hides the release
constexpr double kHeldOutputShare = 0.5;

// INPUT RAMP
// A linear ramp spends this share of its full time between the slew thresholds, so a ramp of
// slew s runs for s / kSlewToRamp.
constexpr double kSlewToRamp = (kSlewUpperPct - kSlewLowerPct) / 100.0;

// Flat part before every input edge, so that the operating point settles first
constexpr double kRampStartPs = 20;
constexpr double kRampStartS = kRampStartPs * 1e-12;
constexpr double kRampStartNs = kRampStartS * 1e9;

// Deck fields RAMP_START and SLEW_TO_RAMP of the ramp source `PWL(0 V0 RAMP_START V0
// {RAMP_START+slew/SLEW_TO_RAMP} V1)`
std::map<std::string, std::string> input_ramp_fields();

}  // namespace stackarc
