#include <gtest/gtest.h>

#include <algorithm>
#include <stdexcept>

#include "nldm/table.h"

using namespace stackarc;

namespace {

// Corners 1, 2, 4 and 8 on a 2 by 3 grid with a kink in the second load interval
Table corner_table() {
    Table table;
    table.index_1 = {0.1, 0.5};
    table.index_2 = {0.01, 0.02, 0.06};
    table.values = {{1.0, 3.0, 2.0}, {4.0, 5.0, 8.0}};
    return table;
}

}  // namespace

// INTERPOLATION
TEST(Interpolation, GridPointsAreExact) {
    Table table = corner_table();
    for (size_t i = 0; i < 2; ++i)
        for (size_t j = 0; j < 3; ++j)
            EXPECT_DOUBLE_EQ(interpolate(table, table.index_1[i], table.index_2[j]), table.values[i][j]);
}

TEST(Interpolation, OffGridInBothAxes) {
    // slew 0.2 is a quarter of the way, load 0.015 halfway in the first interval:
    // 0.75*0.5*(1+3) + 0.25*0.5*(4+5) = 1.5 + 1.125
    EXPECT_NEAR(interpolate(corner_table(), 0.2, 0.015), 2.625, 1e-12);
}

TEST(Interpolation, LastIntervalUsesItsOwnCorners) {
    // load 0.05 is three quarters into [0.02, 0.06]: rows give 3 + 0.75*(2-3) = 2.25 and 5 + 0.75*3 = 7.25
    // slew 0.4 is three quarters down: 0.25*2.25 + 0.75*7.25 = 6.0
    EXPECT_NEAR(interpolate(corner_table(), 0.4, 0.05), 6.0, 1e-12);
}

TEST(Interpolation, ExtrapolatesFromTheEdgeIntervals) {
    // beyond the last load: row 0 goes 3 -> 2 over 0.04, so at 0.08 it is 1.5
    EXPECT_NEAR(interpolate(corner_table(), 0.1, 0.08), 1.5, 1e-12);
    // below the first slew: column 0 goes 1 -> 4 over 0.4, so at 0.0 it is 0.25
    EXPECT_NEAR(interpolate(corner_table(), 0.0, 0.01), 0.25, 1e-12);
}

TEST(Interpolation, MisshapenTableFails) {
    Table table = corner_table();
    table.values[1].pop_back();
    EXPECT_THROW(interpolate(table, 0.2, 0.02), std::invalid_argument);
}

TEST(Interpolation, GeometricAxisEndsExactly) {
    auto axis = geometric_axis(0.01, 1.5, 7);
    ASSERT_EQ(axis.size(), 7u);
    EXPECT_DOUBLE_EQ(axis.front(), 0.01);
    EXPECT_DOUBLE_EQ(axis.back(), 1.5);
    EXPECT_NEAR(axis[1], 0.0230506, 1e-7);
    EXPECT_THROW(geometric_axis(0.0, 1.0, 7), std::invalid_argument);
}

// REFINEMENT
namespace {

// A table linear in both axes, so its centre interpolation is exact unless the centre is moved.
// The centre is moved so that the interpolation misses it by `centre_offset_share` of its value.
ProbedTable linear_table(int slews, int loads, double centre_offset_share, double centre_offset_ns) {
    ProbedTable probed;
    for (int i = 0; i < slews; ++i) probed.table.index_1.push_back(0.01 * (i + 1));
    for (int j = 0; j < loads; ++j) probed.table.index_2.push_back(0.001 * (j + 1));
    for (int i = 0; i < slews; ++i) {
        std::vector<double> row;
        for (int j = 0; j < loads; ++j) row.push_back(1.0 + 2.0 * probed.table.index_1[i] + 50.0 * probed.table.index_2[j]);
        probed.table.values.push_back(row);
    }
    for (int i = 0; i + 1 < slews; ++i) {
        std::vector<double> row;
        for (int j = 0; j + 1 < loads; ++j) {
            double x = 0.5 * (probed.table.index_1[i] + probed.table.index_1[i + 1]);
            double y = 0.5 * (probed.table.index_2[j] + probed.table.index_2[j + 1]);
            double exact = 1.0 + 2.0 * x + 50.0 * y;
            row.push_back(i == 1 && j == 2 ? exact / (1 - centre_offset_share) + centre_offset_ns : exact);
        }
        probed.centres.push_back(row);
    }
    return probed;
}

}  // namespace

TEST(Refinement, JustInsideTwoPercentAddsNothing) {
    auto plan = plan_refinement({linear_table(7, 7, 0.0199, 0)}, 2.0, 1.0, 14);
    EXPECT_TRUE(plan.new_slews.empty());
    EXPECT_TRUE(plan.new_loads.empty());
    EXPECT_LT(plan.worst_excess, 1.0);
}

TEST(Refinement, JustPastTwoPercentAddsOneLine) {
    auto plan = plan_refinement({linear_table(7, 7, 0.0201, 0)}, 2.0, 1.0, 14);
    EXPECT_EQ(plan.new_slews.size() + plan.new_loads.size(), 1u);
    EXPECT_GT(plan.worst_excess, 1.0);
}

TEST(Refinement, OnePicosecondFloorForSmallValues) {
    // values near 0.005 ns: 2% is 0.1 ps, so the 1 ps floor decides
    ProbedTable inside = linear_table(7, 7, 0, 0.00099);
    ProbedTable past = linear_table(7, 7, 0, 0.00101);
    for (auto* probed : {&inside, &past})
        for (auto& row : probed->table.values)
            for (auto& value : row) value = value * 0.001;
    // rebuild centres on the scaled, still linear table
    for (auto* probed : {&inside, &past}) {
        double offset = probed == &inside ? 0.00099 : 0.00101;
        for (size_t i = 0; i + 1 < 7; ++i)
            for (size_t j = 0; j + 1 < 7; ++j) {
                double x = 0.5 * (probed->table.index_1[i] + probed->table.index_1[i + 1]);
                double y = 0.5 * (probed->table.index_2[j] + probed->table.index_2[j + 1]);
                probed->centres[i][j] = interpolate(probed->table, x, y) + (i == 1 && j == 2 ? offset : 0.0);
            }
    }
    EXPECT_LT(plan_refinement({inside}, 2.0, 1.0, 14).worst_excess, 1.0);
    auto plan = plan_refinement({past}, 2.0, 1.0, 14);
    EXPECT_GT(plan.worst_excess, 1.0);
    EXPECT_EQ(plan.new_slews.size() + plan.new_loads.size(), 1u);
}

TEST(Refinement, CapOfFourteenStopsGrowth) {
    auto full = plan_refinement({linear_table(14, 14, 0.5, 0)}, 2.0, 1.0, 14);
    EXPECT_TRUE(full.new_slews.empty());
    EXPECT_TRUE(full.new_loads.empty());
    EXPECT_GT(full.worst_excess, 1.0);

    // one axis full: the other one takes the line
    auto slews_full = plan_refinement({linear_table(14, 7, 0.5, 0)}, 2.0, 1.0, 14);
    EXPECT_TRUE(slews_full.new_slews.empty());
    EXPECT_EQ(slews_full.new_loads.size(), 1u);
    auto loads_full = plan_refinement({linear_table(7, 14, 0.5, 0)}, 2.0, 1.0, 14);
    EXPECT_TRUE(loads_full.new_loads.empty());
    EXPECT_EQ(loads_full.new_slews.size(), 1u);

    // thirteen points leave room for exactly one more
    auto thirteen = plan_refinement({linear_table(13, 14, 0.5, 0)}, 2.0, 1.0, 14);
    EXPECT_EQ(thirteen.new_slews.size(), 1u);
}

TEST(Refinement, AxisFollowsTheCurvature) {
    // curved along load only: the new line must be a load column
    Table table;
    table.index_1 = {0.1, 0.2, 0.3};
    table.index_2 = {1, 2, 3};
    table.values = {{1, 4, 9}, {1, 4, 9}, {1, 4, 9}};
    EXPECT_EQ(refinement_axis(table, 0, 0, 14), Axis::load);
    // curved along slew only: a slew row
    table.values = {{1, 1, 1}, {4, 4, 4}, {9, 9, 9}};
    EXPECT_EQ(refinement_axis(table, 0, 0, 14), Axis::slew);
}

// SLOWEST STATE
namespace {
StateTables state(const std::string& label, double delay, double transition) {
    StateTables tables;
    tables.label = label;
    tables.delay = {{0.1}, {0.01}, {{delay}}};
    tables.transition = {{0.1}, {0.01}, {{transition}}};
    return tables;
}
}  // namespace

TEST(SlowestState, PicksTheSlowerInBothOrders) {
    std::vector<std::vector<size_t>> which;
    auto forward = slowest_state({state("fast", 0.1, 0.2), state("slow", 0.3, 0.4)}, &which);
    EXPECT_DOUBLE_EQ(forward.delay.values[0][0], 0.3);
    EXPECT_DOUBLE_EQ(forward.transition.values[0][0], 0.4);
    EXPECT_EQ(which[0][0], 1u);
    auto backward = slowest_state({state("slow", 0.3, 0.4), state("fast", 0.1, 0.2)}, &which);
    EXPECT_DOUBLE_EQ(backward.delay.values[0][0], 0.3);
    EXPECT_DOUBLE_EQ(backward.transition.values[0][0], 0.4);
    EXPECT_EQ(which[0][0], 0u);
}

TEST(SlowestState, TransitionGoesWithTheSlowestDelayWhenOrdersCross) {
    // the mux2i_1 S case: 356 ps with 41 ps against 128 ps with 152 ps
    for (bool swapped : {false, true}) {
        std::vector<StateTables> states = {state("direct", 0.356, 0.041), state("inverted", 0.128, 0.152)};
        if (swapped) std::swap(states[0], states[1]);
        auto merged = slowest_state(states);
        EXPECT_DOUBLE_EQ(merged.delay.values[0][0], 0.356);
        EXPECT_DOUBLE_EQ(merged.transition.values[0][0], 0.041);
    }
}

TEST(SlowestState, StatesOnDifferentGridsFail) {
    auto other = state("other", 0.2, 0.2);
    other.delay.index_2 = {0.02};
    EXPECT_THROW(slowest_state({state("one", 0.1, 0.1), other}), std::invalid_argument);
    EXPECT_THROW(slowest_state({}), std::invalid_argument);
}

// Four B1 states of o311ai_1 on a 2 by 2 grid, each the slowest at one entry. The entries are not
// in the order of the states, so comparing a state with the one before it instead of the slowest so
// far picks wrongly.
TEST(SlowestState, SeveralStatesEachSlowestSomewhereInAnyOrder) {
    auto grid_state = [](const std::string& label, std::vector<std::vector<double>> delay, double transition_base) {
        StateTables tables;
        tables.label = label;
        tables.delay = {{0.1, 0.5}, {0.01, 0.05}, delay};
        tables.transition = {{0.1, 0.5}, {0.01, 0.05}, {{transition_base, transition_base + 0.001},
                                                         {transition_base + 0.002, transition_base + 0.003}}};
        return tables;
    };
    const std::vector<StateTables> states = {
        grid_state("A1&!A2&!A3&C1", {{0.50, 0.20}, {0.30, 0.10}}, 0.010),
        grid_state("!A1&A2&!A3&C1", {{0.10, 0.60}, {0.40, 0.30}}, 0.020),
        grid_state("!A1&!A2&A3&C1", {{0.40, 0.30}, {0.70, 0.20}}, 0.030),
        grid_state("A1&A2&A3&C1", {{0.20, 0.10}, {0.50, 0.80}}, 0.040),
    };
    const std::vector<std::vector<size_t>> slowest = {{0, 1}, {2, 3}};

    // given, reversed and rotated
    std::vector<std::vector<size_t>> orders = {{0, 1, 2, 3}, {3, 2, 1, 0}, {2, 3, 0, 1}};
    for (const auto& order : orders) {
        std::vector<StateTables> ordered;
        for (size_t k : order) ordered.push_back(states[k]);
        std::vector<std::vector<size_t>> which;
        auto merged = slowest_state(ordered, &which);
        ASSERT_EQ(which.size(), 2u);
        for (size_t i = 0; i < 2; ++i) {
            ASSERT_EQ(which[i].size(), 2u);
            for (size_t j = 0; j < 2; ++j) {
                const StateTables& expected = states[slowest[i][j]];
                SCOPED_TRACE("order " + std::to_string(order[0]) + std::to_string(order[1]) + std::to_string(order[2]) +
                             std::to_string(order[3]) + ", entry " + std::to_string(i) + std::to_string(j));
                EXPECT_EQ(ordered.at(which[i][j]).label, expected.label);
                EXPECT_DOUBLE_EQ(merged.delay.values[i][j], expected.delay.values[i][j]);
                EXPECT_DOUBLE_EQ(merged.transition.values[i][j], expected.transition.values[i][j]);
            }
        }
    }
}
