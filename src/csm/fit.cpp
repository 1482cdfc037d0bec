#include "csm/fit.h"

#include <Eigen/Core>
#include <unsupported/Eigen/LevenbergMarquardt>
#include <unsupported/Eigen/NumericalDiff>

#include <algorithm>
#include <cmath>

#include "util/error.h"

namespace stackarc::csm {

namespace {

constexpr size_t kParameters = 17;

// CHANGE OF VARIABLES
// A free parameter p in [low, high] is reached from an unbounded u by p = low + (high - low) (1 + tanh u) / 2
double to_parameter(double u, const Range& range) {
    return range.low + (range.high - range.low) * 0.5 * (1 + std::tanh(u));
}

double to_unbounded(double p, const Range& range) {
    double share = (p - range.low) / (range.high - range.low);
    share = std::clamp(share, 1e-6, 1 - 1e-6);
    return std::atanh(2 * share - 1);
}

// Natural log of the model's current over the measured one; a model current of the other sign
// counts as the smallest one
double log_error(double model, double measured) {
    constexpr double kSmallest = 1e-30;
    double sign = measured < 0 ? -1 : 1;
    return std::log(std::max(sign * model, kSmallest)) - std::log(std::max(std::fabs(measured), kSmallest));
}

struct Residuals : Eigen::DenseFunctor<double> {
    const std::vector<Sample>& samples;
    Channel channel;
    Bias bias;
    Law base;
    const Ranges& ranges;
    std::vector<size_t> free;
    double floor;
    int limit;
    mutable int evaluations = 0;

    Residuals(const std::vector<Sample>& samples_, Channel channel_, const Bias& bias_, const Law& base_,
              const Ranges& ranges_, std::vector<size_t> free_, double floor_, int limit_)
        : Eigen::DenseFunctor<double>(static_cast<int>(free_.size()), static_cast<int>(samples_.size())),
          samples(samples_), channel(channel_), bias(bias_), base(base_), ranges(ranges_), free(std::move(free_)),
          floor(floor_), limit(limit_) {}

    Law law_of(const Eigen::VectorXd& u) const {
        std::vector<double> values = law_parameters(base);
        for (size_t k = 0; k < free.size(); ++k) values[free[k]] = to_parameter(u[static_cast<Eigen::Index>(k)], ranges[free[k]]);
        return law_from_parameters(values);
    }

    int operator()(const Eigen::VectorXd& u, Eigen::VectorXd& residual) const {
        // the evaluation count is the fit's only limit, so a stop here ends the minimisation
        if (++evaluations > limit) return -1;
        Law law = law_of(u);
        for (size_t i = 0; i < samples.size(); ++i) {
            const Sample& sample = samples[i];
            double model = law_current(law, channel, bias, sample.vg, sample.vd, sample.vs);
            residual[static_cast<Eigen::Index>(i)] = sample.logarithmic ? sample.weight * log_error(model, sample.current)
                                                                        : sample.weight * (model - sample.current) /
                                                                              (std::fabs(sample.current) + floor);
        }
        return 0;
    }
};

double peak_current(const std::vector<Sample>& samples) {
    double peak = 0;
    for (const auto& sample : samples) peak = std::max(peak, std::fabs(sample.current));
    return peak;
}

}  // namespace

// A range over three decades or more (id0, i_limit) is judged in decades, or every current under
// 1 mA would sit within 0.1% of the span from 1e-8 A
bool near_bound(double value, const Range& range) {
    if (range.low > 0 && range.high >= 1e3 * range.low) {
        double margin = 1e-3 * std::log10(range.high / range.low);
        double decades = std::log10(value / range.low);
        return decades < margin || std::log10(range.high / value) < margin;
    }
    double margin = 1e-3 * (range.high - range.low);
    return value < range.low + margin || value > range.high - margin;
}

// RANGES
Ranges device_ranges(double vdd) {
    Ranges ranges(kParameters);
    ranges[0] = {true, 0.05, 1.2};      // vth0
    ranges[1] = {true, 0.0, 1.5};       // gamma
    ranges[3] = {true, -0.1, 0.3};      // eta
    ranges[16] = {true, -0.2, 0.5};     // eta_b
    ranges[4] = {true, 1.0, 12};        // n_s; below 1 the subthreshold slope beats the thermal limit
    ranges[5] = {true, 0.8, 4};         // n
    ranges[6] = {true, 1e-8, 1};        // id0
    ranges[7] = {true, 0.01, vdd};      // vd0
    ranges[8] = {true, 0.05, 3};        // m
    ranges[9] = {true, 0.0, 2};         // lambda
    return ranges;
}

Ranges subthreshold_ranges(double vdd) {
    Ranges ranges(kParameters);
    ranges[12] = {true, -14, -3};       // sub_log_i0
    ranges[13] = {true, 0.0, vdd};      // sub_vth
    ranges[14] = {true, 1.0, 4};        // sub_n
    ranges[15] = {true, -10, 40};       // sub_cut
    return ranges;
}

Ranges network_ranges(double vdd, bool limit) {
    Ranges ranges = device_ranges(vdd);
    ranges[1] = {};
    ranges[16] = {};
    ranges[5] = {true, 0.8, 12};
    if (limit) {
        ranges[10] = {true, 1e-8, 1};   // i_limit
        ranges[11] = {true, 0.5, 12};   // k_limit
    }
    return ranges;
}

FitQuality fit_quality(const Law& law, Channel channel, const Bias& bias, const std::vector<Sample>& samples,
                       double floor_share) {
    if (samples.empty()) throw RunError("no samples to judge a fit on");
    double peak = peak_current(samples);
    if (!(peak > 0)) throw RunError("the samples carry no current");
    double floor = floor_share * peak;
    FitQuality quality;
    double sum = 0, weights = 0, log_sum = 0;
    for (const auto& sample : samples) {
        double model = law_current(law, channel, bias, sample.vg, sample.vd, sample.vs);
        if (sample.logarithmic) {
            double decades = log_error(model, sample.current) / std::log(10.0);
            log_sum += decades * decades;
            ++quality.log_samples;
            continue;
        }
        ++quality.samples;
        double error = model - sample.current;
        double relative = error / (std::fabs(sample.current) + floor);
        sum += sample.weight * relative * relative;
        weights += sample.weight;
        if (std::fabs(sample.current) > 0.3 * peak) {
            double pct = error / std::fabs(sample.current) * 100;
            if (std::fabs(pct) > std::fabs(quality.worst_pct)) quality.worst_pct = pct;
        }
        double of_peak = error / peak * 100;
        if (std::fabs(of_peak) > std::fabs(quality.worst_of_peak_pct)) quality.worst_of_peak_pct = of_peak;
    }
    if (quality.samples == 0) throw RunError("no samples above the subthreshold region to judge a fit on");
    if (quality.log_samples) quality.log_rms_decades = std::sqrt(log_sum / quality.log_samples);
    quality.rms_pct = std::sqrt(sum / weights) * 100;
    return quality;
}

FitResult fit_law(const std::vector<Sample>& samples, Channel channel, const Bias& bias, const Law& start,
                  const Ranges& ranges, int max_evaluations, double floor_share) {
    if (ranges.size() != kParameters) throw RunError("a fit needs a range for each of the 17 law parameters");
    if (samples.size() < kParameters) throw RunError("too few samples to fit a law (" + std::to_string(samples.size()) + ")");
    double peak = peak_current(samples);
    if (!(peak > 0)) throw RunError("the samples carry no current");

    std::vector<size_t> free;
    std::vector<double> start_values = law_parameters(start);
    for (size_t k = 0; k < kParameters; ++k) {
        if (!ranges[k].free) continue;
        if (!(ranges[k].high > ranges[k].low)) throw RunError("empty range for law parameter " + law_parameter_names()[k]);
        free.push_back(k);
    }
    // Eigen checks its count after each step, which can take one Jacobian more, so the functor's own
    // stop sits just past that
    Residuals residuals(samples, channel, bias, start, ranges, free, floor_share * peak,
                        max_evaluations + static_cast<int>(free.size()) + 2);
    Eigen::VectorXd u(static_cast<Eigen::Index>(free.size()));
    for (size_t k = 0; k < free.size(); ++k) u[static_cast<Eigen::Index>(k)] = to_unbounded(start_values[free[k]], ranges[free[k]]);

    Eigen::NumericalDiff<Residuals> differentiated(residuals);
    Eigen::LevenbergMarquardt<Eigen::NumericalDiff<Residuals>> solver(differentiated);
    solver.setMaxfev(max_evaluations);
    auto status = solver.minimize(u);

    FitResult result;
    result.evaluations = differentiated.evaluations;
    result.at_limit = status == Eigen::LevenbergMarquardtSpace::TooManyFunctionEvaluation ||
                      status == Eigen::LevenbergMarquardtSpace::UserAsked;
    result.law = differentiated.law_of(u);
    result.quality = fit_quality(result.law, channel, bias, samples, floor_share);
    std::vector<double> values = law_parameters(result.law);
    for (size_t k : free)
        if (near_bound(values[k], ranges[k])) result.at_bound.push_back(law_parameter_names()[k]);
    return result;
}

// PAPER'S EXTRACTION
Extraction extract_start(const CurveFunction& current, const Bias& bias) {
    const double vdd = bias.vdd;
    auto positive = [&](double vgs, double vds) {
        double value = current(vgs, vds);
        if (!(value > 0))
            throw RunError("selected point Vgs = " + std::to_string(vgs) + " V, Vds = " + std::to_string(vds) +
                           " V carries no forward current");
        return value;
    };

    // lambda from two saturated points at Vgs = VDD
    double full = positive(vdd, vdd);
    double part = positive(vdd, 0.75 * vdd);
    double lambda = std::max((full - part) / (part * vdd - full * 0.75 * vdd), 0.0);

    // VTH at Vds = VDD by bisection, so that three points give one n
    const double vg3 = vdd, vg4 = 0.8 * vdd, vg5 = 0.6 * vdd;
    double i3 = full, i4 = positive(vg4, vdd), i5 = positive(vg5, vdd);
    auto mismatch = [&](double vt) {
        return std::log(i3 / i4) / std::log((vg3 - vt) / (vg4 - vt)) - std::log(i4 / i5) / std::log((vg4 - vt) / (vg5 - vt));
    };
    double low = 0.0, high = vg5 - 0.01;
    double value_low = mismatch(low), value_high = mismatch(high);
    if (!(value_low * value_high < 0)) {
        // no sign change over the range: take the point of least mismatch on a scan
        double best = low, best_value = std::fabs(value_low);
        for (int k = 1; k <= 200; ++k) {
            double vt = low + (high - low) * k / 200.0;
            double value = std::fabs(mismatch(vt));
            if (value < best_value) best = vt, best_value = value;
        }
        low = high = best;
    }
    for (int iteration = 0; iteration < 60 && high - low > 1e-7; ++iteration) {
        double middle = 0.5 * (low + high);
        double value = mismatch(middle);
        if (value * value_low > 0) low = middle, value_low = value;
        else high = middle;
    }
    double vt = 0.5 * (low + high);
    double n = std::log(i3 / i4) / std::log((vg3 - vt) / (vg4 - vt));

    // VD0 and m from linear-region points, r = 1 - sqrt(1 - I / Isat)
    const double linear = 0.1 * vdd;
    auto saturation_voltage = [&](double vgs) {
        double isat = positive(vgs, vdd) * (1 + lambda * linear) / (1 + lambda * vdd);
        double share = std::min(positive(vgs, linear) / isat, 1.0);
        double r = 1 - std::sqrt(1 - share);
        return linear / std::max(r, 1e-3);
    };
    double vd0 = std::min(saturation_voltage(vdd), vdd);
    double vdsat4 = saturation_voltage(vg4);
    double m = std::clamp(std::log(vd0 / vdsat4) / std::log((vdd - vt) / (vg4 - vt)), 0.1, 3.0);

    // n_s from the subthreshold slope; the law's current there grows as exp(n (Vgs - VTH) / (n_s vT))
    double n_s = 1.5 * n;
    double below = current(vt - 0.2, vdd), nearer = current(vt - 0.1, vdd);
    if (below > 0 && nearer > below) {
        double slope = std::log(nearer / below) / 0.1;
        n_s = std::clamp(n / (slope * bias.thermal_v()), 0.5, 10.0);
    }

    Extraction extraction;
    extraction.law.vth0 = vt;
    extraction.law.eta = 0;
    extraction.law.n = std::clamp(n, 0.9, 10.0);
    extraction.law.n_s = n_s;
    extraction.law.id0 = full;
    extraction.law.vd0 = vd0;
    extraction.law.m = m;
    extraction.law.lambda = lambda;
    extraction.two_point_n = n;
    return extraction;
}

}  // namespace stackarc::csm
