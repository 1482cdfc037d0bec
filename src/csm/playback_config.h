#pragma once

#include <string>
#include <vector>

#include "spice/thresholds.h"

namespace stackarc::csm {

// The specification's playback bound and the widest bound a class may take
constexpr double kBoundPct = 5.0;
constexpr double kBoundFloorPs = 2.0;
constexpr double kWidestBoundPct = 10.0;

enum class ShapeKind { exponential, two_slope };

struct InputShape {
    std::string name;
    ShapeKind kind = ShapeKind::exponential;
    double tau_ns = 0;     // exponential time constant
    double knee = 0;       // two-slope: share of the swing reached at the knee
    double first_ns = 0;   // two-slope: start to knee
    double second_ns = 0;  // two-slope: knee to the far rail
};

enum class LoadKind { capacitor, rc_pi };

// A capacitor is the near capacitance alone; the pi section adds a resistor and a far capacitance.
// A load with a drive resistance also drives the input through it, so that the model's input row
// of capacitance shows in the delay, which is then taken from the source before the resistor.
struct OutputLoad {
    std::string name;
    LoadKind kind = LoadKind::capacitor;
    double near_pf = 0;
    double resistance_ohm = 0;
    double far_pf = 0;
    double drive_ohm = 0;  // 0: the input is the ideal source itself

    double total_pf() const { return near_pf + far_pf; }
};

struct WiderBound {
    std::string model_class;
    double pct = 0;
    std::string reason;
};

struct PlaybackConfig {
    std::vector<InputShape> shapes;
    std::vector<OutputLoad> loads;
    std::vector<WiderBound> wider;

    // Percentage bound of a model class: its wider bound where the config gives one, else 5%
    double bound_pct(const std::string& model_class) const;
};

// Reads the [playback] section; a missing or unknown key, an unknown kind, a non-positive time or
// load, a knee outside (0, 1) or a wider bound past 10% or without a reason is an error
PlaybackConfig read_playback_text(const std::string& text, const std::string& source);
PlaybackConfig read_playback_config(const std::string& path);

// INPUT WAVEFORMS
// ngspice source of the switching input, from its start level at time zero
std::string input_source(const InputShape& shape, bool rising, double vdd);

// Time from the edge's start at which the input has covered `share` of its swing (ns)
double input_time_ns(const InputShape& shape, double share);

// 20 to 80% time of the input (ns)
double input_slew_ns(const InputShape& shape);

// Time from zero at which the input has settled: 7 tau, or the end of the two-slope ramp (ns)
double input_settled_ns(const InputShape& shape);

}  // namespace stackarc::csm
