#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <regex>

#include "csm/capacitance.h"
#include "csm/fit.h"
#include "csm/form.h"
#include "csm/law.h"
#include "csm/model.h"
#include "csm/sweeps.h"
#include "csm_sample.h"
#include "logic/cell_logic.h"
#include "netlist/spice_reader.h"
#include "util/error.h"
#include "util/files.h"

using namespace stackarc;
using namespace stackarc::csm;

namespace {

const Bias kBias{1.8, 25};

std::string cell_path(const std::string& cell) {
    return std::string(STACKARC_SOURCE_DIR) + "/tests/cases/netlists/sky130_fd_sc_hd__" + cell + ".spice";
}

logic::CellLogic sample_cell(const std::string& cell) {
    return logic::analyse_cell(netlist::read_subcircuit(cell_path(cell), "sky130_fd_sc_hd__" + cell));
}

// A 3 by 4 table whose corners all differ, with a kink in the last output interval
VoltageTable corner_table() {
    VoltageTable table;
    table.vin = {0.0, 0.9, 1.8};
    table.vout = {0.0, 0.6, 1.2, 1.8};
    table.values = {{1.0, 2.0, 3.0, 5.0}, {2.0, 4.0, 6.0, 6.5}, {3.0, 5.0, 7.0, 11.0}};
    return table;
}

}  // namespace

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

// CAPACITANCE TABLES
TEST(VoltageTable, GridPointsAreExact) {
    VoltageTable table = corner_table();
    for (size_t i = 0; i < 3; ++i)
        for (size_t j = 0; j < 4; ++j) EXPECT_DOUBLE_EQ(interpolate(table, table.vin[i], table.vout[j]), table.values[i][j]);
}

TEST(VoltageTable, OffGridInBothAxes) {
    // vin 0.45 is halfway in the first interval, vout 0.3 halfway in the first:
    // 0.5*0.5*(1+2) + 0.5*0.5*(2+4) = 0.75 + 1.5
    EXPECT_NEAR(interpolate(corner_table(), 0.45, 0.3), 2.25, 1e-12);
}

TEST(VoltageTable, LastIntervalInBothAxes) {
    // vin 1.35 halfway in the last interval, vout 1.5 halfway in the last:
    // rows give 0.5*(6+6.5) = 6.25 and 0.5*(7+11) = 9, then 0.5*(6.25+9) = 7.625
    EXPECT_NEAR(interpolate(corner_table(), 1.35, 1.5), 7.625, 1e-12);
}

TEST(VoltageTable, HeldFlatBeyondTheGrid) {
    EXPECT_NEAR(interpolate(corner_table(), 2.5, 2.5), 11.0, 1e-12);
    EXPECT_NEAR(interpolate(corner_table(), -1.0, -0.2), 1.0, 1e-12);
}

// The written expression keeps a term a singular value; a rank-1 table takes one, and terms below
// the tolerance go
TEST(VoltageTable, ExpressionKeepsOneTermASingularValue) {
    VoltageTable rank_one{{0.0, 0.9, 1.8}, {0.0, 0.6, 1.2, 1.8}, {}};
    for (double a : {1.0, 2.0, 3.5}) rank_one.values.push_back({a * 1, a * 2, a * 4, a * 5});
    EXPECT_EQ(interpolation_terms(rank_one, 0), 1);
    VoltageTable two = rank_one;
    two.values[1][2] += 1.0;
    EXPECT_EQ(interpolation_terms(two, 0), 2);
    VoltageTable noisy = rank_one;
    noisy.values[2][3] += 1e-6;
    EXPECT_EQ(interpolation_terms(noisy, 0), 2);
    EXPECT_EQ(interpolation_terms(noisy, 1e-3), 1);
    VoltageTable zero{{0.0, 1.8}, {0.0, 1.8}, {{0, 0}, {0, 0}}};
    EXPECT_EQ(interpolation_expression(zero, "v(a)", "v(b)"), "0");
}

TEST(VoltageTable, BadTablesFail) {
    VoltageTable table = corner_table();
    table.vin = {0.0, 0.9, 0.9};
    EXPECT_THROW(check_table(table, "test"), RunError);
    table = corner_table();
    table.values[1].pop_back();
    EXPECT_THROW(check_table(table, "test"), RunError);
    table = corner_table();
    table.values[2][3] = NAN;
    EXPECT_THROW(interpolation_expression(table, "v(a)", "v(b)"), RunError);
}

TEST(VoltageTable, ExpressionHasPointsAtBothRails) {
    std::string text = interpolation_expression(corner_table(), "v(a)", "v(b)");
    // a pwl() over the input and one over the output for each of the table's three singular values
    size_t count = 0;
    for (size_t position = 0; (position = text.find("pwl(", position)) != std::string::npos; ++position) ++count;
    EXPECT_EQ(count, 6u);
    EXPECT_NE(text.find("min(max(v(a),0),1.8)"), std::string::npos);
    // every pwl() has its argument clamped to the rails and points at both
    std::regex railed(R"(pwl\(min\(max\(v\([ab]\),0\),1\.8\),0,[^)]*,1\.8,[^,)]*\))");
    EXPECT_EQ(static_cast<size_t>(std::distance(std::sregex_iterator(text.begin(), text.end(), railed), std::sregex_iterator())),
              count);
}

// FORM RULE
TEST(FormRule, Nand4InputAIsSingleInBothEdgesAndDIsChain) {
    logic::CellLogic cell = sample_cell("nand4_2");
    const logic::Stage& stage = cell.stages.at(0);
    auto row = [&](int a, int b, int c, int d) { return cell.simulate(a | b << 1 | c << 2 | d << 3); };
    // A rising and falling with B, C and D high
    EXPECT_TRUE(joined_inner_nets(cell, stage, "Y", row(0, 1, 1, 1), row(1, 1, 1, 1)).empty());
    EXPECT_TRUE(joined_inner_nets(cell, stage, "Y", row(1, 1, 1, 1), row(0, 1, 1, 1)).empty());
    // D rising and falling with A, B and C high keeps the three inner nets on Y
    EXPECT_EQ(joined_inner_nets(cell, stage, "Y", row(1, 1, 1, 0), row(1, 1, 1, 1)).size(), 3u);
    EXPECT_EQ(joined_inner_nets(cell, stage, "Y", row(1, 1, 1, 1), row(1, 1, 1, 0)).size(), 3u);
    // B keeps only the net between A and B
    EXPECT_EQ(joined_inner_nets(cell, stage, "Y", row(1, 0, 1, 1), row(1, 1, 1, 1)),
              std::vector<std::string>{"a_471_47#"});
}

TEST(FormRule, InverterAndBufferStagesAreSingle) {
    logic::CellLogic inverter = sample_cell("inv_1");
    EXPECT_TRUE(joined_inner_nets(inverter, inverter.stages[0], "Y", inverter.simulate(0), inverter.simulate(1)).empty());
    logic::CellLogic buffer = sample_cell("buf_8");
    for (const auto& stage : buffer.stages)
        EXPECT_TRUE(joined_inner_nets(buffer, stage, stage.outputs[0], buffer.simulate(0), buffer.simulate(1)).empty());
}

// HELD GATES
// ebufn_2's output stage is gated by a_27_47# and a_214_47#, the outputs of the inverters on A and
// TE_B. Where one of them is no node of the model, the capacitance grids hold it at its rail.
TEST(HeldGates, InnerGatesOffTheModelAreHeldAtTheirRail) {
    logic::CellLogic cell = sample_cell("ebufn_2");
    const logic::Stage& output = cell.stages.at(2);
    auto row = [&](int a, int te_b) { return cell.simulate(a | te_b << 1); };

    // TE_B falling with A low and with A high: a_27_47# holds 1 and 0
    std::map<std::string, double> held = held_gates(cell, output, "a_214_47#", {"TE_B"}, {{"A", 0.0}}, row(0, 1), row(0, 0), 1.8);
    EXPECT_EQ(held, (std::map<std::string, double>{{"a_27_47#", 1.8}}));
    held = held_gates(cell, output, "TE_B", {"a_214_47#"}, {{"A", 1.8}}, row(1, 1), row(1, 0), 1.8);
    EXPECT_EQ(held, (std::map<std::string, double>{{"a_27_47#", 0.0}}));

    // A rising with TE_B low: a_214_47# holds 1
    held = held_gates(cell, output, "a_27_47#", {}, {{"TE_B", 0.0}}, row(0, 0), row(1, 0), 1.8);
    EXPECT_EQ(held, (std::map<std::string, double>{{"a_214_47#", 1.8}}));

    // a gate that changes is left out
    held = held_gates(cell, output, "a_214_47#", {}, {{"TE_B", 1.8}}, row(0, 1), row(1, 0), 1.8);
    EXPECT_TRUE(held.empty());

    // a gate without a level fails
    auto missing = row(0, 1);
    missing.erase("a_27_47#");
    EXPECT_THROW(held_gates(cell, output, "a_214_47#", {"TE_B"}, {{"A", 0.0}}, missing, row(0, 0), 1.8), RunError);

    // every gate of nand4_2 is a cell input
    logic::CellLogic nand = sample_cell("nand4_2");
    EXPECT_TRUE(held_gates(nand, nand.stages[0], "A", {}, {{"B", 1.8}, {"C", 1.8}, {"D", 1.8}}, nand.simulate(14), nand.simulate(15),
                           1.8)
                    .empty());
}

// The release runs hold the output of a disable edge at VDD/2, so its kept-net grid puts it there
// and takes its coupling to the kept nets from that grid. Any other output moves and keeps the grid
// over the input and itself for its own row.
TEST(KeptGrid, HeldOutputOfADisableEdge) {
    EXPECT_TRUE(output_held("three_state_disable", "Z", "Z"));
    EXPECT_FALSE(output_held("three_state_disable", "a_214_47#", "Z"));
    EXPECT_FALSE(output_held("three_state_enable", "Z", "Z"));
    EXPECT_FALSE(output_held("combinational", "Y", "Y"));

    const std::vector<std::string> kept{"a_320_309#", "a_392_47#"}, gates{"a_214_47#"};
    for (bool held : {false, true}) {
        // a kept net's row and a switching gate's coupling to a kept net, whether held or not
        EXPECT_TRUE(from_kept_grid("a_320_309#", "Z", kept, gates, "Z", held));
        EXPECT_TRUE(from_kept_grid("a_392_47#", "TE_B", kept, gates, "Z", held));
        EXPECT_TRUE(from_kept_grid("a_214_47#", "a_392_47#", kept, gates, "Z", held));
        // the output's own entry and its coupling to the input or a gate never
        EXPECT_FALSE(from_kept_grid("Z", "Z", kept, gates, "Z", held));
        EXPECT_FALSE(from_kept_grid("Z", "TE_B", kept, gates, "Z", held));
        EXPECT_FALSE(from_kept_grid("Z", "a_214_47#", kept, gates, "Z", held));
        EXPECT_FALSE(from_kept_grid("TE_B", "a_320_309#", kept, gates, "Z", held));
    }
    // the output's coupling to a kept net only where it is held
    EXPECT_TRUE(from_kept_grid("Z", "a_320_309#", kept, gates, "Z", true));
    EXPECT_FALSE(from_kept_grid("Z", "a_320_309#", kept, gates, "Z", false));
    EXPECT_FALSE(from_kept_grid("Z", "a_320_309#", {}, gates, "Z", true));
}

// MODEL NAMES AND CLASSES
TEST(ModelClass, FormAndPosition) {
    StageModel near_single, far_single, chain;
    near_single.form = far_single.form = "single";
    near_single.position = 1;
    far_single.position = 3;
    chain.form = "chain";
    chain.position = 1;
    EXPECT_EQ(model_class({near_single}), "single/1");
    EXPECT_EQ(model_class({near_single, far_single}), "single/2+");
    EXPECT_EQ(model_class({near_single, chain}), "chain/1");
    EXPECT_EQ(model_key("sky130_fd_sc_hd__nand4_2", "B", "Y", "", "rise"), "csm:sky130_fd_sc_hd__nand4_2/B->Y/always/rise");
    EXPECT_EQ(model_key("c", "S", "Y", "A0&!A1", "fall"), "csm:c/S->Y/A0&!A1/fall");
}

TEST(ModelWriter, OnlyFittedModelsWithStagesAreWritten) {
    ArcModel model;
    model.name = "m";
    model.status = "not_built";
    EXPECT_THROW(model_subcircuit(model, kBias), RunError);
    model.status = "fitted";
    EXPECT_THROW(model_subcircuit(model, kBias), RunError);
    StageModel stage;
    stage.form = "chain";
    model.stages.push_back(stage);
    EXPECT_THROW(model_subcircuit(model, kBias), RunError);
}

// A two-high NMOS stack under a PMOS, D switching at the bottom and A held high above it
ArcModel chain_model() {
    ArcModel model;
    model.name = "chain";
    model.related_pin = "D";
    model.status = "fitted";
    model.power = "VPWR";
    model.ground = "VGND";
    StageModel stage;
    stage.form = "chain";
    stage.input = "D";
    stage.output = "Y";
    stage.kept = {"n1"};
    FittedLaw law{sample_law(), {}, 0, false, {}};
    stage.devices.push_back({Channel::n, "D", "n1", "VGND", -1, law});
    stage.devices.push_back({Channel::n, "A", "Y", "n1", 1, law});
    stage.devices.push_back({Channel::p, "D", "Y", "VPWR", -1, law});
    VoltageTable table{{0.0, 1.8}, {0.0, 1.8}, {{1e-15, 2e-15}, {3e-15, 4e-15}}};
    for (const char* node : {"D", "Y", "n1"})
        for (const char* from : {"D", "Y", "n1"}) stage.capacitance.push_back({node, from, table, "D", node == std::string("n1") ? "n1" : "Y"});
    stage.leak_volts = {0.0, 1.8};
    stage.leak = {{0.0, 1e-11}};
    model.stages.push_back(stage);
    return model;
}

TEST(ModelWriter, ChainKeepsItsInnerNetWithDevicesLeakageAndCapacitance) {
    std::string text = model_subcircuit(chain_model(), kBias);
    for (const char* card : {"Bdev0_0 k0_0 vgnd", "Bdev0_1 out k0_0", "Bdev0_2 vpwr out", "Bleak0_0 k0_0 vgnd", "Bcap_k0_0 k0_0 vgnd"})
        EXPECT_NE(text.find(card), std::string::npos) << card;
    EXPECT_NE(text.find("node k0_0 is net n1"), std::string::npos);
    // a kept net is held within half a volt of the rails, as the netlist's junctions hold it
    size_t leak = text.find("Bleak0_0");
    ASSERT_NE(leak, std::string::npos);
    std::string card = text.substr(leak, text.find('\n', leak) - leak);
    EXPECT_NE(card.find("0.001*(max(v(k0_0,vgnd)-v(vpwr,vgnd)-0.5,0)+min(v(k0_0,vgnd)+0.5,0))"), std::string::npos) << card;
    // and has a floor to vgnd, so that ngspice's operating point does not end in a pseudo-transient
    EXPECT_NE(text.find("Rfloor0_0 k0_0 vgnd 1e+15\n"), std::string::npos) << text;
}

// An inner net whose capacitance the AC runs did not give stops the writer with its name
TEST(ModelWriter, ChainWithoutInnerNetCapacitanceFails) {
    ArcModel model = chain_model();
    auto& entries = model.stages[0].capacitance;
    entries.erase(std::remove_if(entries.begin(), entries.end(), [](const CapacitanceEntry& entry) { return entry.node == "n1"; }),
                  entries.end());
    try {
        model_subcircuit(model, kBias);
        ADD_FAILURE() << "a kept net without capacitance was written";
    } catch (const RunError& error) {
        EXPECT_NE(std::string(error.what()).find("node k0_0 has no capacitance"), std::string::npos) << error.what();
    }
}

TEST(ModelWriter, ChainWithoutLeakageOrWithAFloatingGateFails) {
    ArcModel model = chain_model();
    model.stages[0].leak.clear();
    EXPECT_THROW(model_subcircuit(model, kBias), RunError);
    model = chain_model();
    model.stages[0].devices[1].gate_level = -1;  // A would switch but is not the stage input
    EXPECT_THROW(model_subcircuit(model, kBias), RunError);
    model = chain_model();
    model.stages[0].devices[0].bottom = "n9";  // a net the stage does not keep
    EXPECT_THROW(model_subcircuit(model, kBias), RunError);
}

// In a two-stage model whose second stage also has a device gated by the arc's input (as mux2i_1's
// S reaches Y directly and through its inverter), that gate is bound to the model's input node
TEST(ModelWriter, ChainGateOnTheArcInputIsBoundToTheModelInput) {
    ArcModel model = chain_model();
    model.related_pin = "S";
    StageModel inverter;
    inverter.form = "single";
    inverter.input = "S";
    inverter.output = "D";
    inverter.pulldown = inverter.pullup = FittedLaw{sample_law(), {}, 0, false, {}};
    VoltageTable table{{0.0, 1.8}, {0.0, 1.8}, {{1e-15, 2e-15}, {3e-15, 4e-15}}};
    for (const char* node : {"S", "D"})
        for (const char* from : {"S", "D"}) inverter.capacitance.push_back({node, from, table, "S", "D"});
    model.stages.insert(model.stages.begin(), inverter);
    model.stages[1].devices[1].gate = "S";
    model.stages[1].devices[1].gate_level = -1;
    std::string text = model_subcircuit(model, kBias);
    size_t card = text.find("Bdev1_1_vgs");
    ASSERT_NE(card, std::string::npos);
    EXPECT_NE(text.substr(card, text.find('\n', card) - card).find("v(in,vgnd)"), std::string::npos);
    model.stages[1].devices[1].gate = "T";  // a gate that switches and is no node of the model
    EXPECT_THROW(model_subcircuit(model, kBias), RunError);
}

// mux2i_1 S to Y in the state where S reaches Y directly: the inverter on S comes first as a side
// stage, and the output stage takes S, not the inverter's output, as its input
TEST(ModelWriter, StageAfterASideStageTakesTheArcInput) {
    ArcModel model = chain_model();
    model.related_pin = "S";
    StageModel inverter;
    inverter.form = "single";
    inverter.input = "S";
    inverter.output = "SB";
    inverter.pulldown = inverter.pullup = FittedLaw{sample_law(), {}, 0, false, {}};
    VoltageTable table{{0.0, 1.8}, {0.0, 1.8}, {{1e-15, 2e-15}, {3e-15, 4e-15}}};
    for (const char* node : {"S", "SB"})
        for (const char* from : {"S", "SB"}) inverter.capacitance.push_back({node, from, table, "S", "SB"});
    model.stages.insert(model.stages.begin(), inverter);
    StageModel& output = model.stages[1];
    output.input = "S";
    for (auto& device : output.devices)
        if (device.gate == "D") device.gate = "S";
    output.devices[1].gate = "SB";
    output.devices[1].gate_level = -1;
    for (auto& entry : output.capacitance)
        for (std::string* net : {&entry.node, &entry.from, &entry.x, &entry.y})
            if (*net == "D") *net = "S";

    std::string text = model_subcircuit(model, kBias);
    auto card_of = [&](const std::string& name) {
        size_t at = text.find(name);
        return at == std::string::npos ? std::string() : text.substr(at, text.find('\n', at) - at);
    };
    EXPECT_NE(card_of("Bdev1_0_vgs").find("v(in,vgnd)"), std::string::npos) << text;
    EXPECT_NE(card_of("Bdev1_1_vgs").find("v(s1,vgnd)"), std::string::npos) << text;
    EXPECT_NE(card_of("Bdown0 s1 vgnd"), "") << text;

    model.stages[1].input = "T";  // neither the arc's input nor an earlier output
    EXPECT_THROW(model_subcircuit(model, kBias), RunError);
}

// A neighbour-coupling table of a chain grid, read from the AC lines of three nodes, interpolates
// bilinearly off the grid in both axes and in the last interval; its corners all differ.
TEST(CouplingTable, InterpolatesOffTheGridAndInTheLastInterval) {
    std::vector<std::string> lines;
    for (int k = 0; k < 9; ++k) {
        int i = k % 3, j = k / 3;
        std::string volts = std::to_string(0.9 * i) + " " + std::to_string(0.9 * j);
        // the entry of n1 from Y is -(1 + i + 3 j^2) fF
        std::string coupling = std::to_string(-(1 + i + 3 * j * j)) + "e-15";
        lines.push_back("@ac0 " + std::to_string(k) + " " + volts + " 1e-15 0 0");
        lines.push_back("@ac1 " + std::to_string(k) + " " + volts + " 0 2e-15 " + coupling);
        lines.push_back("@ac2 " + std::to_string(k) + " " + volts + " 0 " + coupling + " 3e-15");
    }
    CapacitanceGrid grid = read_capacitance_grid(lines, 3, 1.8, {"D", "Y", "n1"}, "coupling");
    VoltageTable table{grid.vin, grid.vout, grid.entry("n1", "Y")};
    EXPECT_NEAR(interpolate(table, 0.0, 0.0), -1e-15, 1e-21);
    EXPECT_NEAR(interpolate(table, 1.8, 1.8), -15e-15, 1e-21);
    // off the grid in both axes, the mean of corners 1, 2, 4 and 5 fF
    EXPECT_NEAR(interpolate(table, 0.45, 0.45), -3e-15, 1e-21);
    // last interval of both, the mean of corners 5, 6, 14 and 15 fF
    EXPECT_NEAR(interpolate(table, 1.35, 1.35), -10e-15, 1e-21);
    // a quarter into the first interval of the input and three quarters into the last of the output
    EXPECT_NEAR(interpolate(table, 0.225, 1.575), -(0.75 * (0.25 * 4 + 0.75 * 13) + 0.25 * (0.25 * 5 + 0.75 * 14)) * 1e-15, 1e-21);
}

// PROBE NETLIST
TEST(ProbeNetlist, SplitsStageRailsAndExposesInnerNets) {
    logic::CellLogic cell = sample_cell("buf_8");
    ProbeNetlist probe = probe_netlist(read_text(cell_path("buf_8")), cell_path("buf_8"), cell);
    for (const char* port : {"VPWR_S0", "VGND_S0", "VPWR_S1", "VGND_S1", "a_27_47#"})
        EXPECT_NE(std::find(probe.ports.begin(), probe.ports.end(), port), probe.ports.end()) << port;
    EXPECT_EQ(probe.node_of("VPB"), "vpwr");
    EXPECT_EQ(probe.node_of("VNB"), "vgnd");
    EXPECT_EQ(probe.stage_ground(1), "vgnd_s1");
    EXPECT_THROW(probe.node_of("nonet"), RunError);
    // no FET keeps the shared rails on a channel end, and the capacitors keep them
    for (const auto& line : {std::string(" VGND VNB sky130"), std::string(" VPWR VPB sky130")})
        EXPECT_EQ(probe.text.find(line), std::string::npos) << line;
}

TEST(ProbeNetlist, MissingCellAndForeignCardsFail) {
    logic::CellLogic cell = sample_cell("inv_1");
    std::string text = read_text(cell_path("inv_1"));
    std::string renamed = text;
    renamed.replace(renamed.find(".subckt sky130_fd_sc_hd__inv_1"), 30, ".subckt sky130_fd_sc_hd__inv_9");
    EXPECT_THROW(probe_netlist(renamed, "renamed.spice", cell), InputError);
    std::string resistor = text;
    resistor.replace(resistor.find("C0 Y A"), 6, "R0 Y A");
    EXPECT_THROW(probe_netlist(resistor, "resistor.spice", cell), InputError);
}

// SWEEP READERS
TEST(SweepReaders, StageSweepNeedsEveryPointOnItsGrid) {
    std::vector<std::string> lines;
    int k = 0;
    for (int j = 0; j < 3; ++j)
        for (int i = 0; i < 3; ++i, ++k)
            lines.push_back("@dc " + std::to_string(k) + " " + std::to_string(0.9 * i) + " " + std::to_string(0.9 * j) + " 1e-4 2e-5");
    StageSweep sweep = read_stage_sweep(lines, 3, 1.8, "good");
    EXPECT_DOUBLE_EQ(sweep.pulldown[2][1], 1e-4);
    EXPECT_DOUBLE_EQ(sweep.vout[2], 1.8);

    auto missing = lines;
    missing.pop_back();
    EXPECT_THROW(read_stage_sweep(missing, 3, 1.8, "missing"), RunError);
    auto garbled = lines;
    garbled[4] = "@dc 4 0.9 0.9 1e-4 nan";
    EXPECT_THROW(read_stage_sweep(garbled, 3, 1.8, "garbled"), RunError);
    auto short_line = lines;
    short_line[4] = "@dc 4 0.9 0.9 1e-4";
    EXPECT_THROW(read_stage_sweep(short_line, 3, 1.8, "short"), RunError);
    auto shifted = lines;
    shifted[4] = "@dc 4 0.8 0.9 1e-4 2e-5";
    EXPECT_THROW(read_stage_sweep(shifted, 3, 1.8, "shifted"), RunError);
    auto twice = lines;
    twice.push_back(lines[0]);
    EXPECT_THROW(read_stage_sweep(twice, 3, 1.8, "twice"), RunError);
    EXPECT_THROW(read_stage_sweep({}, 3, 1.8, "empty"), RunError);
}

TEST(SweepReaders, CapacitanceGridNeedsEveryExcitation) {
    std::vector<std::string> lines;
    for (int k = 0; k < 4; ++k) {
        std::string volts = std::to_string(1.8 * (k % 2)) + " " + std::to_string(1.8 * (k / 2));
        lines.push_back("@ac0 " + std::to_string(k) + " " + volts + " 2e-15 -7e-16");
        lines.push_back("@ac1 " + std::to_string(k) + " " + volts + " -3e-16 1.3e-15");
    }
    CapacitanceGrid grid = read_capacitance_grid(lines, 2, 1.8, {"A", "Y"}, "good");
    EXPECT_DOUBLE_EQ(grid.entry("Y", "A")[1][1], -7e-16);
    EXPECT_DOUBLE_EQ(grid.entry("Y", "Y")[0][1], 1.3e-15);
    EXPECT_THROW(grid.entry("Y", "n1"), RunError);
    auto half = lines;
    half.pop_back();
    EXPECT_THROW(read_capacitance_grid(half, 2, 1.8, {"A", "Y"}, "half"), RunError);
    auto garbled = lines;
    garbled[0] = "@ac0 0 0 0 2e-15 x";
    EXPECT_THROW(read_capacitance_grid(garbled, 2, 1.8, {"A", "Y"}, "garbled"), RunError);
    // a chain stage whose kept net was not excited in the AC runs: its rows and column are missing
    EXPECT_THROW(read_capacitance_grid(lines, 2, 1.8, {"A", "Y", "n1"}, "no kept net"), RunError);
    // and a grid read for fewer nodes than the deck excited
    auto extra = lines;
    extra.push_back("@ac2 0 0 0 1e-16 1e-16");
    EXPECT_THROW(read_capacitance_grid(extra, 2, 1.8, {"A", "Y"}, "extra"), RunError);
}

TEST(SweepReaders, LeakSweepNeedsEveryLevel) {
    std::vector<std::string> lines{"@leak 0 0 0 0", "@leak 1 0.9 1e-12 2e-12", "@leak 2 1.8 2e-12 4e-12"};
    LeakSweep sweep = read_leak_sweep(lines, 3, 1.8, 2, "good");
    EXPECT_DOUBLE_EQ(sweep.current[1][2], 4e-12);
    EXPECT_DOUBLE_EQ(sweep.volts[1], 0.9);
    auto missing = lines;
    missing.pop_back();
    EXPECT_THROW(read_leak_sweep(missing, 3, 1.8, 2, "missing"), RunError);
    auto garbled = lines;
    garbled[1] = "@leak 1 0.9 1e-12 nan";
    EXPECT_THROW(read_leak_sweep(garbled, 3, 1.8, 2, "garbled"), RunError);
    auto shifted = lines;
    shifted[1] = "@leak 1 0.8 1e-12 2e-12";
    EXPECT_THROW(read_leak_sweep(shifted, 3, 1.8, 2, "shifted"), RunError);
    EXPECT_THROW(read_leak_sweep(lines, 3, 1.8, 3, "too few nets"), RunError);
}

TEST(SweepReaders, DeviceSweepChecksItsBottomLevels) {
    DeviceRequest request;
    request.points = 2;
    request.bottom_levels = {0.0, 0.3};
    std::vector<std::string> lines;
    for (int k = 0; k < 8; ++k)
        lines.push_back("@dev " + std::to_string(k) + " 1.8 1.8 " + (k < 4 ? "0" : "0.3") + " 1e-4");
    EXPECT_EQ(read_device_sweep(lines, request, "good").size(), 8u);
    auto wrong = lines;
    wrong[5] = "@dev 5 1.8 1.8 0.6 1e-4";
    EXPECT_THROW(read_device_sweep(wrong, request, "wrong"), RunError);
    wrong = lines;
    wrong.erase(wrong.begin() + 2);
    EXPECT_THROW(read_device_sweep(wrong, request, "short"), RunError);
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
