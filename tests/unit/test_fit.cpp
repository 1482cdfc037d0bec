#include <gtest/gtest.h>

#include <cmath>

#include "csm/fit.h"
#include "csm/law.h"
#include "csm_fixtures.h"
#include "csm_sample.h"
#include "util/error.h"

using namespace stackarc;
using namespace stackarc::csm;

// FIT
namespace {

std::vector<Sample> synthetic_samples(const Law& law, Channel channel, bool body) {
    std::vector<Sample> samples;
    for (double vs : body ? std::vector<double>{0.0, 0.3, 0.6} : std::vector<double>{0.0})
        for (int i = 0; i <= 18; ++i)
            for (int j = 0; j <= 18; ++j) {
                double vg = 0.1 * i, vd = 0.1 * j;
                if (vd <= vs) continue;
                double source = channel == Channel::n ? vs : 1.8 - vs;
                double gate = channel == Channel::n ? vg : 1.8 - vg, drain = channel == Channel::n ? vd : 1.8 - vd;
                samples.push_back({gate, drain, source, law_current(law, channel, kBias, gate, drain, source), 1});
            }
    return samples;
}

}  // namespace

TEST(Fit, RecoversKnownParametersFromSyntheticData) {
    Law truth = sample_law();
    auto samples = synthetic_samples(truth, Channel::n, true);
    Law start = truth;
    start.vth0 = 0.5;
    start.n = 1.8;
    start.id0 = 2e-4;
    start.vd0 = 0.9;
    start.m = 0.8;
    start.lambda = 0.05;
    start.gamma = 0.1;
    start.eta = 0;
    FitResult result = fit_law(samples, Channel::n, kBias, start, device_ranges(1.8), 4000, 0.01);
    EXPECT_NEAR(result.law.n, truth.n, 0.01 * truth.n);
    EXPECT_NEAR(result.law.id0, truth.id0, 0.01 * truth.id0);
    EXPECT_NEAR(result.law.vd0, truth.vd0, 0.01 * truth.vd0);
    EXPECT_NEAR(result.law.vth0, truth.vth0, 0.01);
    EXPECT_NEAR(result.law.gamma, truth.gamma, 0.01);
    EXPECT_LT(result.quality.rms_pct, 0.1);
    EXPECT_FALSE(result.at_limit);
}

TEST(Fit, RecoversAPmosLaw) {
    Law truth = sample_law();
    truth.vth0 = 0.75;
    truth.n = 1.6;
    truth.id0 = 1.5e-4;
    auto samples = synthetic_samples(truth, Channel::p, false);
    Law start = truth;
    start.n = 1.2;
    start.id0 = 2e-4;
    start.vth0 = 0.6;
    Ranges ranges = device_ranges(1.8);
    ranges[1] = {};  // no body data
    start.gamma = truth.gamma;
    FitResult result = fit_law(samples, Channel::p, kBias, start, ranges, 4000, 0.01);
    EXPECT_NEAR(result.law.n, truth.n, 0.01 * truth.n);
    EXPECT_NEAR(result.law.id0, truth.id0, 0.01 * truth.id0);
}

TEST(Fit, StopsAtItsEvaluationCount) {
    Law truth = sample_law();
    auto samples = synthetic_samples(truth, Channel::n, true);
    Law start = truth;
    start.n = 3;
    start.vth0 = 0.2;
    FitResult result = fit_law(samples, Channel::n, kBias, start, device_ranges(1.8), 30, 0.01);
    EXPECT_TRUE(result.at_limit);
    EXPECT_LE(result.evaluations, 30 + 12 + 2);
}

TEST(Fit, BoundedParametersStayInTheirRange) {
    // data that pulls VD0 past VDD: a law whose saturation voltage is 3 V
    Law truth = sample_law();
    truth.vd0 = 3.0;
    auto samples = synthetic_samples(truth, Channel::n, false);
    Ranges ranges = network_ranges(1.8, false);
    Law start = sample_law();
    FitResult result = fit_law(samples, Channel::n, kBias, start, ranges, 2000, 0.01);
    EXPECT_GT(result.law.vd0, 0);
    EXPECT_LE(result.law.vd0, 1.8);
    EXPECT_GE(result.law.lambda, 0);
}

TEST(Fit, TooFewOrEmptySamplesFail) {
    std::vector<Sample> few(5, Sample{1.8, 1.8, 0, 1e-4, 1});
    EXPECT_THROW(fit_law(few, Channel::n, kBias, sample_law(), device_ranges(1.8), 100, 0.01), RunError);
    std::vector<Sample> dead(50, Sample{0, 0, 0, 0, 1});
    EXPECT_THROW(fit_law(dead, Channel::n, kBias, sample_law(), device_ranges(1.8), 100, 0.01), RunError);
    EXPECT_THROW(fit_quality(sample_law(), Channel::n, kBias, {}, 0.01), RunError);
}

TEST(FitQuality, WorstErrorKeepsItsSignInBothOrders) {
    Law law = sample_law();
    double i_high = law_current(law, Channel::n, kBias, 1.8, 1.8, 0);
    double i_mid = law_current(law, Channel::n, kBias, 1.5, 1.8, 0);
    // one sample 4% low and one 6% high against the law, then the same in the other order
    std::vector<Sample> first{{1.8, 1.8, 0, i_high / 0.96, 1}, {1.5, 1.8, 0, i_mid / 1.06, 1}};
    std::vector<Sample> second{first[1], first[0]};
    for (const auto& samples : {first, second}) {
        FitQuality quality = fit_quality(law, Channel::n, kBias, samples, 0.01);
        EXPECT_NEAR(quality.worst_pct, (1.06 - 1) / 1 * 100, 0.01);
    }
}

// PAPER'S EXTRACTION
TEST(Extraction, TwoPointNOfAPureLawIsItsN) {
    // without DIBL, lambda or a soft knee near the selected points, the paper's extraction is exact
    Law law = sample_law();
    law.eta = 0;
    law.lambda = 0;
    law.gamma = 0;
    law.n_s = 0.3;
    CurveFunction curve = [&](double vgs, double vds) { return law_current(law, Channel::n, kBias, vgs, vds, 0); };
    Extraction start = extract_start(curve, kBias);
    EXPECT_NEAR(start.two_point_n, law.n, 0.01);
    EXPECT_NEAR(start.law.vth0, law.vth0, 0.01);
    EXPECT_NEAR(start.law.id0, law.id0, 1e-9);
    // a factor of 2 in n is far outside this
    EXPECT_GT(std::fabs(start.two_point_n - 2 * law.n), 1.0);
}

TEST(Extraction, LambdaFromTwoSaturatedPoints) {
    Law law = sample_law();
    law.eta = 0;
    law.lambda = 0.2;
    CurveFunction curve = [&](double vgs, double vds) { return law_current(law, Channel::n, kBias, vgs, vds, 0); };
    EXPECT_NEAR(extract_start(curve, kBias).law.lambda, 0.2, 1e-6);
}

TEST(Extraction, DeadCurveFails) {
    CurveFunction dead = [](double, double) { return 0.0; };
    EXPECT_THROW(extract_start(dead, kBias), RunError);
}

// A linear range is judged on 0.1% of its span, a range of many decades on 0.1% of its decades, so
// that an id0 of 100 uA in [1e-8, 1] A is not flagged
TEST(FitBounds, NearBoundInSpanOrInDecades) {
    Range linear{true, 0.5, 12};  // k_limit
    EXPECT_TRUE(near_bound(0.5000000670, linear));
    EXPECT_TRUE(near_bound(0.5114, linear));
    EXPECT_FALSE(near_bound(0.5116, linear));
    EXPECT_TRUE(near_bound(11.9886, linear));
    EXPECT_FALSE(near_bound(11.9884, linear));

    Range decades{true, 1e-8, 1};  // id0
    EXPECT_FALSE(near_bound(1e-4, decades));
    EXPECT_FALSE(near_bound(1.0e-3, decades));
    EXPECT_TRUE(near_bound(1.017e-8, decades));
    EXPECT_FALSE(near_bound(1.02e-8, decades));
    EXPECT_TRUE(near_bound(0.983, decades));
    EXPECT_FALSE(near_bound(0.98, decades));
}
