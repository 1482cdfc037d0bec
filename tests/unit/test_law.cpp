#include <gtest/gtest.h>

#include <cmath>

#include "csm/law.h"
#include "csm_fixtures.h"
#include "csm_sample.h"
#include "spice/deck.h"
#include "spice/runner.h"

using namespace stackarc;
using namespace stackarc::csm;
namespace fs = std::filesystem;

// LAW
TEST(Law, ZeroAtZeroDrainSourceVoltage) {
    Law law = sample_law();
    for (double vg : {0.0, 0.5, 1.0, 1.8}) {
        EXPECT_EQ(law_current(law, Channel::n, kBias, vg, 0.0, 0.0), 0.0);
        EXPECT_EQ(law_current(law, Channel::n, kBias, vg, 0.4, 0.4), 0.0);
        EXPECT_EQ(law_current(law, Channel::p, kBias, vg, 1.8, 1.8), 0.0);
    }
}

TEST(Law, CurrentAtFullDriveIsId0) {
    Law law = sample_law();
    EXPECT_NEAR(law_current(law, Channel::n, kBias, 1.8, 1.8, 0.0), law.id0, 1e-12);
    EXPECT_NEAR(law_current(law, Channel::p, kBias, 0.0, 0.0, 1.8), law.id0, 1e-12);
}

TEST(Law, ContinuousAtSaturationVoltage) {
    // below and above VDSAT by a microvolt the current differs only by the slope times the step
    Law law = sample_law();
    law.eta = 0;
    law.lambda = 0;
    double vt = kBias.thermal_v();
    double vdsat = std::hypot(law.vd0, 2 * vt);
    double below = law_current(law, Channel::n, kBias, 1.8, vdsat - 1e-6, 0);
    double above = law_current(law, Channel::n, kBias, 1.8, vdsat + 1e-6, 0);
    EXPECT_NEAR(below, above, 1e-9 * law.id0);
    EXPECT_NEAR(above, law.id0, 1e-6 * law.id0);
}

TEST(Law, ContinuousAndSmoothThroughThreshold) {
    Law law = sample_law();
    double vth = law.vth0 - law.eta * 1.8;
    double step = 1e-6;
    double at = law_current(law, Channel::n, kBias, vth, 1.8, 0);
    double before = law_current(law, Channel::n, kBias, vth - step, 1.8, 0);
    double after = law_current(law, Channel::n, kBias, vth + step, 1.8, 0);
    EXPECT_GT(at, 0);
    EXPECT_NEAR(after - at, at - before, 1e-3 * (after - at));
    // subthreshold current falls exponentially: 100 mV below is far less than at threshold
    EXPECT_LT(law_current(law, Channel::n, kBias, vth - 0.1, 1.8, 0), 0.2 * at);
}

TEST(Law, ReversedDeviceConductsBackwards) {
    Law law = sample_law();
    law.gamma = 0;
    double forward = law_current(law, Channel::n, kBias, 1.8, 0.3, 0.0);
    double backward = law_current(law, Channel::n, kBias, 1.8, 0.0, 0.3);
    // the lower end acts as the source, so swapping the ends with the gate fixed only flips the sign
    EXPECT_GT(forward, 0);
    EXPECT_DOUBLE_EQ(backward, -forward);
}

TEST(Law, BodyEffectLowersTheCurrent) {
    Law law = sample_law();
    double at_rail = law_current(law, Channel::n, kBias, 1.5, 1.5, 0.0);
    double raised = law_current(law, Channel::n, kBias, 1.8, 1.8, 0.3);  // same Vgs and Vds, source 0.3 V up
    EXPECT_LT(raised, at_rail);
}

TEST(Law, PmosIsTheMirrorOfNmos) {
    Law law = sample_law();
    for (double vg : {0.2, 0.9, 1.6})
        for (double vd : {0.1, 1.0, 1.7})
            EXPECT_NEAR(law_current(law, Channel::p, kBias, vg, vd, 1.8), law_current(law, Channel::n, kBias, 1.8 - vg, 1.8 - vd, 0),
                        1e-15);
}

TEST(Law, LimitFactorCapsTheCurrent) {
    Law law = sample_law();
    law.i_limit = 1e-4;
    law.k_limit = 4;
    double full = law_current(law, Channel::n, kBias, 1.8, 1.8, 0);
    EXPECT_LT(full, law.i_limit);
    EXPECT_GT(full, 0.9 * law.i_limit);
}

// Below its threshold the subthreshold term grows as exp(Vgs / (sub_n vT)); far above, it adds at
// most its plateau to a strong-inversion current that the cut no longer touches
TEST(Law, SubthresholdTermJoinsSmoothlyAndLevelsOff) {
    Law weak = sample_weak_law();
    Law strong = weak;
    strong.sub_n = 0;
    double vt = kBias.thermal_v();
    // both parts fall at least as fast as the subthreshold term's own slope below its threshold
    double low = law_current(weak, Channel::n, kBias, 0.1, 1.0, 0), higher = law_current(weak, Channel::n, kBias, 0.2, 1.0, 0);
    EXPECT_GT(std::log(higher / low) / 0.1 * weak.sub_n * vt, 0.95);
    double plateau = std::pow(10.0, weak.sub_log_i0);
    double on = law_current(weak, Channel::n, kBias, 1.8, 1.0, 0), on_strong = law_current(strong, Channel::n, kBias, 1.8, 1.0, 0);
    EXPECT_NEAR(on, on_strong, 1.01 * plateau);
    for (double vg = 0.3; vg < 1.0; vg += 0.01) {
        double step = law_current(weak, Channel::n, kBias, vg + 1e-4, 1.0, 0) - law_current(weak, Channel::n, kBias, vg, 1.0, 0);
        EXPECT_GT(step, 0) << "at " << vg;
    }
    EXPECT_DOUBLE_EQ(law_current(weak, Channel::n, kBias, 0.3, 0.5, 0.5), 0.0);
}

// DIBL that grows with the source's rise over the bulk lifts the current at a raised source and
// leaves it alone at the rail
TEST(Law, DiblGrowsWithSourceBias) {
    Law base = sample_law(), grown = sample_law();
    grown.eta_b = 0.05;
    EXPECT_DOUBLE_EQ(law_current(grown, Channel::n, kBias, 1.2, 1.0, 0), law_current(base, Channel::n, kBias, 1.2, 1.0, 0));
    EXPECT_GT(law_current(grown, Channel::n, kBias, 1.8, 1.6, 0.6), law_current(base, Channel::n, kBias, 1.8, 1.6, 0.6));
}

TEST(Law, ParametersRoundTripAndCountIsChecked) {
    Law law = sample_law();
    auto values = law_parameters(law);
    EXPECT_EQ(values.size(), law_parameter_names().size());
    Law back = law_from_parameters(values);
    EXPECT_EQ(back.n, law.n);
    EXPECT_EQ(back.vd0, law.vd0);
    values.pop_back();
    EXPECT_THROW(law_from_parameters(values), std::invalid_argument);
}

// WRITTEN EXPRESSIONS AGAINST THE C++ LAW
// ngspice evaluates the B-source text of the law at points on both sides of threshold and VDSAT,
// reversed, with the body effect, with the limit factor (knee above and below 1) and with the
// subthreshold term; it must give the C++ value.
TEST(LawExpression, NgspiceGivesTheSameCurrent) {
    fs::path folder = test_folder("law_expression");
    Runner runner((folder / "runs").string(), (folder / "cache").string(), 2);
    Law law = sample_law();
    Law limited = law;
    limited.i_limit = 2e-4;
    limited.k_limit = 3;
    Law soft = limited;  // a knee below 1, as the output inverter of a2bb2o_1 fits
    soft.k_limit = 0.6;
    Law weak = sample_weak_law();
    struct Point {
        double vg, vd, vs;
    };
    const std::vector<Point> points = {{1.8, 1.8, 0},   {0.7, 1.2, 0},   {0.4, 1.8, 0},     {1.5, 0.2, 0},
                                       {1.8, 0.9, 0.4}, {1.2, 0.1, 0.5}, {0.1, 1.3, 0},     {1.8, 1.4, 1.38},
                                       {1.8, 1.36, 1.34}};
    int id = 0;
    for (const Law& candidate : {law, limited, soft, weak}) {
        for (Channel channel : {Channel::n, Channel::p}) {
            for (const auto& point : points) {
                double vg = point.vg, vd = point.vd, vs = point.vs;
                if (channel == Channel::p) vg = 1.8 - vg, vd = 1.8 - vd, vs = 1.8 - vs;
                // the PMOS is mirrored about a supply node, as in a written model
                LawText text = law_text(candidate, channel, kBias, "v(g)", "v(d)", "v(s)", "v(p)", "law");
                std::string deck = "* law expression\nVp p 0 1.8\nVg g 0 " + spice_number(vg) + "\nVd d 0 " + spice_number(vd) +
                                   "\nVs s 0 " + spice_number(vs) + "\n" + text.helpers + "Blaw x 0 I = " + text.current +
                                   "\nRx x 0 1\n.control\nop\nlet value = -v(x)\necho \"@point 0 $&value\"\n.endc\n.end\n";
                double simulated = run_point(runner, "law" + std::to_string(id++), deck, 1)[0];
                double expected = law_current(candidate, channel, kBias, vg, vd, vs);
                EXPECT_NEAR(simulated, expected, 1e-5 * std::fabs(expected) + 1e-15)
                    << (channel == Channel::n ? "nmos" : "pmos") << " vg " << vg << " vd " << vd << " vs " << vs;
            }
        }
    }
}
