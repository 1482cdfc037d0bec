#include <gtest/gtest.h>

#include <cmath>
#include <regex>

#include "csm/capacitance.h"
#include "csm/sweeps.h"
#include "csm_fixtures.h"
#include "spice/deck.h"
#include "spice/runner.h"
#include "util/error.h"

using namespace stackarc;
using namespace stackarc::csm;
namespace fs = std::filesystem;

namespace {

// A 3 by 4 table whose corners all differ, with a kink in the last output interval
VoltageTable corner_table() {
    VoltageTable table;
    table.vin = {0.0, 0.9, 1.8};
    table.vout = {0.0, 0.6, 1.2, 1.8};
    table.values = {{1.0, 2.0, 3.0, 5.0}, {2.0, 4.0, 6.0, 6.5}, {3.0, 5.0, 7.0, 11.0}};
    return table;
}

}  // namespace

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

// WRITTEN EXPRESSIONS AGAINST THE C++ INTERPOLATION
// The B-source interpolation of a capacitance table equals the C++ bilinear interpolation off the
// grid in both axes, in the last interval of both and beyond the rails, on a table whose corners
// all differ.
TEST(CapacitanceExpression, NgspiceInterpolatesAsTheTable) {
    fs::path folder = test_folder("capacitance_expression");
    Runner runner((folder / "runs").string(), (folder / "cache").string(), 2);
    VoltageTable table;
    table.vin = {0.0, 0.9, 1.8};
    table.vout = {0.0, 0.6, 1.2, 1.8};
    table.values = {{1.0, 2.0, 3.0, 5.0}, {2.0, 4.0, 6.0, 6.5}, {3.0, 5.0, 7.0, 11.0}};
    const std::vector<std::pair<double, double>> points = {{0.45, 0.3}, {1.35, 1.5}, {0.2, 1.7}, {1.7, 0.1}, {2.1, -0.2}, {0.9, 0.6}};
    int id = 0;
    for (const auto& [vin, vout] : points) {
        std::string deck = "* capacitance expression\nVa a 0 " + spice_number(vin) + "\nVb b 0 " + spice_number(vout) +
                           "\nBtable x 0 V = " + interpolation_expression(table, "v(a)", "v(b)") +
                           "\nRx x 0 1\n.control\nop\nlet value = v(x)\necho \"@point 0 $&value\"\n.endc\n.end\n";
        double simulated = run_point(runner, "table" + std::to_string(id++), deck, 1)[0];
        // ngspice echoes six digits
        EXPECT_NEAR(simulated, interpolate(table, vin, vout), 1e-5 * interpolate(table, vin, vout)) << "at " << vin << ", " << vout;
    }
    EXPECT_NEAR(interpolate(table, 1.35, 1.5), 7.625, 1e-12);
}

// The leakage curve of a kept net in ngspice equals linear interpolation off its points and in its
// last interval, and holds its end values beyond them
TEST(CurveExpression, NgspiceInterpolatesAsTheCurve) {
    fs::path folder = test_folder("curve_expression");
    Runner runner((folder / "runs").string(), (folder / "cache").string(), 2);
    const std::vector<double> volts = {0.0, 0.6, 1.2, 1.8}, current = {1.0, 3.0, 4.0, 9.0};
    const std::vector<std::pair<double, double>> points = {{0.3, 2.0}, {1.5, 6.5}, {1.7, 49.0 / 6}, {2.2, 9.0}, {-0.3, 1.0}};
    int id = 0;
    for (const auto& [x, expected] : points) {
        std::string deck = "* curve expression\nVa a 0 " + spice_number(x) + "\nBcurve y 0 V = " +
                           curve_expression(volts, current, "v(a)") + "\nRy y 0 1\n.control\nop\nlet value = v(y)\n" +
                           "echo \"@point 0 $&value\"\n.endc\n.end\n";
        EXPECT_NEAR(run_point(runner, "curve" + std::to_string(id++), deck, 1)[0], expected, 1e-5 * expected) << "at " << x;
    }
    EXPECT_THROW(curve_expression({0.0, 1.8}, {1.0}, "v(a)"), RunError);
    EXPECT_THROW(curve_expression({0.0, 0.0}, {1.0, 2.0}, "v(a)"), RunError);
}
