#pragma once

#include <functional>
#include <string>
#include <vector>

#include "csm/law.h"

namespace stackarc::csm {

// One measured current of a device or a network, node voltages against ground
struct Sample {
    double vg = 0, vd = 0, vs = 0;
    double current = 0;  // A, in the law's sense
    double weight = 1;
    bool logarithmic = false;  // judged by the natural log of the current: a subthreshold point
};

// Free or fixed, and the range of a free parameter
struct Range {
    bool free = false;
    double low = 0, high = 0;
};
using Ranges = std::vector<Range>;  // in the order of law_parameter_names()

// Within 0.1% of the span from an end of the range, or of its decades for a range of three decades or more
bool near_bound(double value, const Range& range);

// Ranges of a device law (gamma free) or of a network seen from one input (gamma fixed at 0),
// with or without the current-limit factor
Ranges device_ranges(double vdd);
// The subthreshold term's parameters alone, the rest held
Ranges subthreshold_ranges(double vdd);
Ranges network_ranges(double vdd, bool limit);

struct FitQuality {
    double rms_pct = 0;            // weighted, relative to |I| plus the floor
    double worst_pct = 0;          // signed, over samples above 30% of the peak current
    double worst_of_peak_pct = 0;  // signed, worst error over every sample, in % of the peak current
    int samples = 0;
    double log_rms_decades = 0;    // over the logarithmic samples, 0 when there are none
    int log_samples = 0;
};

struct FitResult {
    Law law;
    FitQuality quality;
    int evaluations = 0;
    bool at_limit = false;              // stopped by the evaluation count
    std::vector<std::string> at_bound;  // free parameters near_bound() of their range
};

// Errors of a law against samples; the floor is a share of the peak current that keeps leakage
// points from dominating a relative error. Logarithmic samples are judged apart, in decades.
FitQuality fit_quality(const Law& law, Channel channel, const Bias& bias, const std::vector<Sample>& samples,
                       double floor_share);

// Levenberg-Marquardt from `start`, free parameters kept inside their ranges by a change of
// variables, stopped after `max_evaluations` evaluations of the residuals at most
FitResult fit_law(const std::vector<Sample>& samples, Channel channel, const Bias& bias, const Law& start,
                  const Ranges& ranges, int max_evaluations, double floor_share);

// Current of a device at Vgs and Vds, source at its rail, in the law's sense (A)
using CurveFunction = std::function<double(double vgs, double vds)>;

// Start values from selected points of the I-V curves, after the paper's parameter extraction:
// lambda from two saturated points at Vgs = VDD, VTH0 by bisection so that three points at
// Vds = VDD give one n, n from two of them, VD0 and m from linear-region points, n_s from the
// subthreshold slope. Throws RunError when the curves do not allow it.
struct Extraction {
    Law law;
    double two_point_n = 0;  // n from the points at Vgs = VDD and 0.8 VDD
};
Extraction extract_start(const CurveFunction& current, const Bias& bias);

}  // namespace stackarc::csm
