#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>

#include <nlohmann/json.hpp>

#include "commands.h"
#include "nldm/characterise.h"
#include "nldm/config.h"
#include "nldm/table.h"
#include "spice/deck.h"
#include "spice/measure.h"
#include "spice/runner.h"
#include "util/error.h"
#include "util/files.h"

using namespace stackarc;
namespace fs = std::filesystem;

namespace {

// Corners 1, 2, 4 and 8 on a 2 by 3 grid with a kink in the second load interval
Table corner_table() {
    Table table;
    table.index_1 = {0.1, 0.5};
    table.index_2 = {0.01, 0.02, 0.06};
    table.values = {{1.0, 3.0, 2.0}, {4.0, 5.0, 8.0}};
    return table;
}

fs::path scratch(const std::string& name) {
    fs::path folder = fs::temp_directory_path() / ("stackarc_test_" + name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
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

// DEFAULT ARCS BY SENSE
namespace {
// Rise and fall tables of one state on a 1 by 2 grid; the fall values are the rise values plus 1 ns
std::map<std::string, StateTables> edge_tables(const std::string& label, double delay_0, double delay_1,
                                               double transition_0, double transition_1) {
    std::map<std::string, StateTables> edges;
    for (const auto& [edge, offset] : std::vector<std::pair<std::string, double>>{{"rise", 0.0}, {"fall", 1.0}}) {
        StateTables tables;
        tables.label = label + "/" + edge;
        tables.delay = {{0.1}, {0.01, 0.05}, {{delay_0 + offset, delay_1 + offset}}};
        tables.transition = {{0.1}, {0.01, 0.05}, {{transition_0 + offset, transition_1 + offset}}};
        edges[edge] = tables;
    }
    return edges;
}
}  // namespace

// Two states of each sense, each the slower of its sense at one entry. The negative states are the
// slower at both entries, so a merge across the senses would give the positive arc their values.
TEST(DefaultArcsBySense, NonUnatePairMergesEachSenseOnItsOwnInBothOrders) {
    std::vector<std::string> senses = {"positive_unate", "negative_unate", "positive_unate", "negative_unate"};
    std::vector<std::map<std::string, StateTables>> states = {
        edge_tables("positive 1", 0.30, 0.10, 0.05, 0.06), edge_tables("negative 1", 0.40, 0.12, 0.11, 0.12),
        edge_tables("positive 2", 0.20, 0.25, 0.07, 0.08), edge_tables("negative 2", 0.15, 0.35, 0.13, 0.14)};

    for (bool reversed : {false, true}) {
        SCOPED_TRACE(reversed ? "reversed" : "given");
        if (reversed) {
            std::reverse(senses.begin(), senses.end());
            std::reverse(states.begin(), states.end());
        }
        auto arcs = default_arcs_by_sense(senses, states);
        ASSERT_EQ(arcs.size(), 2u);
        EXPECT_EQ(arcs[0].sense, "positive_unate");
        EXPECT_EQ(arcs[1].sense, "negative_unate");
        for (const auto& [edge, offset] : std::vector<std::pair<std::string, double>>{{"rise", 0.0}, {"fall", 1.0}}) {
            SCOPED_TRACE(edge);
            const Table& positive_delay = arcs[0].edges.at(edge).delay;
            const Table& positive_transition = arcs[0].edges.at(edge).transition;
            EXPECT_DOUBLE_EQ(positive_delay.values[0][0], 0.30 + offset);
            EXPECT_DOUBLE_EQ(positive_delay.values[0][1], 0.25 + offset);
            EXPECT_DOUBLE_EQ(positive_transition.values[0][0], 0.05 + offset);
            EXPECT_DOUBLE_EQ(positive_transition.values[0][1], 0.08 + offset);

            const Table& negative_delay = arcs[1].edges.at(edge).delay;
            const Table& negative_transition = arcs[1].edges.at(edge).transition;
            EXPECT_DOUBLE_EQ(negative_delay.values[0][0], 0.40 + offset);
            EXPECT_DOUBLE_EQ(negative_delay.values[0][1], 0.35 + offset);
            EXPECT_DOUBLE_EQ(negative_transition.values[0][0], 0.11 + offset);
            EXPECT_DOUBLE_EQ(negative_transition.values[0][1], 0.14 + offset);
        }
    }
}

TEST(DefaultArcsBySense, UnatePairGetsOneArc) {
    auto arcs = default_arcs_by_sense({"negative_unate", "negative_unate"},
                                      {edge_tables("state 1", 0.20, 0.10, 0.03, 0.04), edge_tables("state 2", 0.10, 0.30, 0.05, 0.06)});
    ASSERT_EQ(arcs.size(), 1u);
    EXPECT_EQ(arcs[0].sense, "negative_unate");
    EXPECT_DOUBLE_EQ(arcs[0].edges.at("rise").delay.values[0][0], 0.20);
    EXPECT_DOUBLE_EQ(arcs[0].edges.at("rise").delay.values[0][1], 0.30);
}

TEST(DefaultArcsBySense, SenseCountUnlikeStateCountFails) {
    EXPECT_THROW(default_arcs_by_sense({"negative_unate"}, {}), std::invalid_argument);
    EXPECT_THROW(default_arcs_by_sense({}, {edge_tables("state 1", 0.20, 0.10, 0.03, 0.04)}), std::invalid_argument);
}

// A state holds one sense, so non_unate or a garbled word is bad input and not a state to leave out
TEST(DefaultArcsBySense, StateWithoutAUnateSenseFails) {
    for (const char* sense : {"non_unate", "negative", ""})
        EXPECT_THROW(default_arcs_by_sense({"positive_unate", sense}, {edge_tables("state 1", 0.20, 0.10, 0.03, 0.04),
                                                                       edge_tables("state 2", 0.21, 0.11, 0.03, 0.04)}),
                     std::invalid_argument)
            << sense;
}

// MEASURE READER
TEST(MeasureReader, ReadsEveryPoint) {
    auto values = read_points({"@point 0 1.5E-10 2.0E-10 1.8", "@point 1 3e-10 4e-10 0"}, {0, 1}, 3);
    ASSERT_EQ(values.values.size(), 2u);
    EXPECT_TRUE(values.failed.empty());
    EXPECT_DOUBLE_EQ(values.values[1][1], 4e-10);
}

TEST(MeasureReader, FailedMeasureLeavesAnEmptyField) {
    // ngspice echoes nothing for a measure that found no crossing
    auto values = read_points({"@point 0 1.5E-10  1.8"}, {0}, 3);
    EXPECT_TRUE(values.values.empty());
    ASSERT_EQ(values.failed.count(0), 1u);
}

TEST(MeasureReader, MissingPointFails) {
    auto values = read_points({"@point 0 1 2 3"}, {0, 1}, 3);
    EXPECT_EQ(values.values.count(0), 1u);
    EXPECT_EQ(values.failed.at(1), "no result line");
}

TEST(MeasureReader, GarbledOrRepeatedLinesFail) {
    auto garbled = read_points({"@point 0 1.5E-10 nan 1.8", "@point 1 1e-10 2e-10x 1.8"}, {0, 1}, 3);
    EXPECT_TRUE(garbled.values.empty());
    EXPECT_EQ(garbled.failed.size(), 2u);
    auto repeated = read_points({"@point 0 1 2 3", "@point 0 1 2 3"}, {0}, 3);
    EXPECT_TRUE(repeated.values.empty());
    auto long_line = read_points({"@point 0 1 2 3 4"}, {0}, 3);
    EXPECT_TRUE(long_line.values.empty());
}

TEST(MeasureReader, TaggedLinesOnly) {
    auto lines = tagged_lines("Note: x\n@point 0 1 2\nError: &d: no such variable.\n@point 1 3 4\n");
    ASSERT_EQ(lines.size(), 2u);
    EXPECT_EQ(lines[1], "@point 1 3 4");
}

// DECK TEMPLATES
TEST(DeckTemplate, FillsEveryField) {
    EXPECT_EQ(fill_template("* {{A}} and {{B}}\n", {{"A", "x"}, {"B", "y"}}, "t.sp"), "* x and y\n");
}

TEST(DeckTemplate, MissingOrUnusedFieldFails) {
    EXPECT_THROW(fill_template("* {{A}} {{B}}\n", {{"A", "x"}}, "t.sp"), InputError);
    EXPECT_THROW(fill_template("* {{A}}\n", {{"A", "x"}, {"C", "z"}}, "t.sp"), InputError);
    EXPECT_THROW(fill_template("* {{A\n", {{"A", "x"}}, "t.sp"), InputError);
}

TEST(DeckTemplate, ProjectTemplatesHaveTitleLines) {
    for (const char* name : {"table.sp", "table_point.sp", "capacitance.sp", "models.sp", "disable.sp", "disable_point.sp",
                             "off_capacitance.sp"}) {
        std::string text = read_template(std::string(STACKARC_SOURCE_DIR) + "/templates", name);
        if (std::string(name).find("_point.sp") == std::string::npos) {
            EXPECT_EQ(text.rfind("* ", 0), 0u) << name;
        }
    }
    EXPECT_THROW(read_template(std::string(STACKARC_SOURCE_DIR) + "/templates", "nokit.sp"), InputError);
}

// RESULT CACHE
TEST(ResultCache, KeyFollowsIncludedFileContent) {
    fs::path folder = scratch("cache_key");
    std::string include = (folder / "models.spice").string();
    std::ofstream(include) << ".param a=1\n";
    Deck deck{"d", "* title\n.include " + include + "\n.end\n", {include}};

    Runner first((folder / "runs").string(), (folder / "cache").string(), 1);
    std::string before = first.cache_key(deck);
    EXPECT_EQ(before, first.cache_key(deck));

    std::ofstream(include) << ".param a=2\n";
    Runner second((folder / "runs").string(), (folder / "cache").string(), 1);
    EXPECT_NE(before, second.cache_key(deck));
}

TEST(ResultCache, KeyIgnoresWhereTheProjectLies) {
    fs::path one = scratch("cache_one"), two = scratch("cache_two");
    for (const auto& folder : {one, two}) std::ofstream(folder / "models.spice") << ".param a=1\n";
    Deck first{"d", "* t\n.include " + (one / "models.spice").string() + "\n", {(one / "models.spice").string()}};
    Deck second{"d", "* t\n.include " + (two / "models.spice").string() + "\n", {(two / "models.spice").string()}};
    Runner runner((one / "runs").string(), (one / "cache").string(), 1);
    EXPECT_EQ(runner.cache_key(first), runner.cache_key(second));
}

TEST(ResultCache, MissingIncludeFails) {
    fs::path folder = scratch("cache_missing");
    Deck deck{"d", "* t\n.include nokit.spice\n", {(folder / "nokit.spice").string()}};
    Runner runner((folder / "runs").string(), (folder / "cache").string(), 1);
    EXPECT_ANY_THROW(runner.cache_key(deck));
}

// CONFIGURATION
TEST(Config, ReadsTheProjectConfiguration) {
    Config config = read_config(std::string(STACKARC_SOURCE_DIR) + "/config/sky130hd.toml");
    EXPECT_EQ(config.kit, "sky130hd");
    EXPECT_EQ(config.corner("tt").vdd, 1.8);
    EXPECT_EQ(config.corner("tt").temp, 25);
    EXPECT_EQ(config.grid.max_points, 14);
    EXPECT_THROW(config.corner("nokit"), InputError);
}

TEST(Config, UnknownKitFailsWithItsName) {
    fs::path folder = scratch("config_kit");
    std::string text = read_text(std::string(STACKARC_SOURCE_DIR) + "/config/sky130hd.toml");
    text.replace(text.find("\"sky130hd\""), 10, "\"nokit\"");
    std::ofstream(folder / "nokit.toml") << text;
    try {
        read_config((folder / "nokit.toml").string());
        FAIL() << "nokit was accepted";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find("unknown kit 'nokit'"), std::string::npos) << error.what();
    }
}

TEST(Config, GarbledOrMissingConfigurationFails) {
    fs::path folder = scratch("config_bad");
    std::ofstream(folder / "garbled.toml") << "[kit\nname = 1\n";
    EXPECT_THROW(read_config((folder / "garbled.toml").string()), InputError);
    std::ofstream(folder / "short.toml") << "[kit]\nname = \"sky130hd\"\n";
    EXPECT_THROW(read_config((folder / "short.toml").string()), InputError);
    EXPECT_THROW(read_config((folder / "absent.toml").string()), InputError);
}

// CHARACTERISE INPUTS
TEST(Characterise, GarbledOrIncompleteArcsFileFailsAndWritesNothing) {
    fs::path folder = scratch("characterise_bad");
    std::ofstream(folder / "garbled.json") << "{\"cell\": \"sky130_fd_sc_hd__nand4_2\", \"arcs\": [";
    std::ofstream(folder / "short.json") << "{\"cell\": \"sky130_fd_sc_hd__nand4_2\"}";
    std::ofstream(folder / "nonetlist.json")
        << "{\"cell\": \"x\", \"netlist\": \"" << (folder / "nokit.spice").string()
        << "\", \"ports\": [], \"power\": \"VPWR\", \"ground\": \"VGND\", \"nwell\": \"VPB\", \"pwell\": \"VNB\", \"arcs\": []}";
    for (const char* name : {"garbled.json", "short.json", "nonetlist.json", "absent.json"}) {
        CharacteriseOptions options;
        options.arcs = (folder / name).string();
        options.config = std::string(STACKARC_SOURCE_DIR) + "/config/sky130hd.toml";
        options.corner = "tt";
        options.out = (folder / "out" / "nldm.json").string();
        options.work = (folder / "work").string();
        EXPECT_THROW(run_characterise(options), InputError) << name;
        EXPECT_FALSE(fs::exists(options.out)) << name;
    }
}

// FAILED SERIES
// Both B edges of the held case fail after their last stop doubling, one failure each. The run
// uses a 2 by 2 grid with a probe bound that is never missed, to keep the A arc from failing.
TEST(Characterise, SeriesThatFailsAfterItsLastDoublingFailsOnlyItsArc) {
    if (!std::getenv("PDK_ROOT")) FAIL() << "PDK_ROOT is not set";
    const std::string source = STACKARC_SOURCE_DIR;
    const std::string cell = "sky130_fd_sc_hd__nand4_2";
    fs::path folder = scratch("characterise_held");

    fs::create_directories(folder / "netlist");
    fs::copy_file(source + "/tests/cases/netlists/" + cell + ".spice", folder / "netlist" / (cell + ".spice"));
    std::ofstream(folder / "netlist" / (cell + ".json")) << "{\"area_um2\": 11.26}\n";
    nlohmann::json arcs = nlohmann::json::parse(read_text(source + "/tests/cases/characterise/nand4_2_held_b.arcs.json"));
    arcs["netlist"] = (folder / "netlist" / (cell + ".spice")).string();
    std::ofstream(folder / "arcs.json") << arcs.dump(1);

    std::string config = read_text(source + "/config/sky130hd.toml");
    for (auto [from, to] : std::vector<std::pair<std::string, std::string>>{{"base_points = 7", "base_points = 2"},
                                                                            {"max_points = 14", "max_points = 2"},
                                                                            {"probe_pct = 2.0", "probe_pct = 1000.0"},
                                                                            {"probe_ps = 1.0", "probe_ps = 1000.0"}}) {
        size_t at = config.find(from);
        ASSERT_NE(at, std::string::npos) << from;
        config.replace(at, from.size(), to);
    }
    fs::create_directories(folder / "config");
    std::ofstream(folder / "config" / "coarse.toml") << config;
    fs::create_directory_symlink(source + "/templates", folder / "templates");

    CharacteriseOptions options;
    options.arcs = (folder / "arcs.json").string();
    options.config = (folder / "config" / "coarse.toml").string();
    options.corner = "tt";
    options.out = (folder / "out" / "nldm.json").string();
    options.work = (folder / "work").string();
    options.jobs = 2;
    ASSERT_EQ(run_characterise(options), 0);

    auto failures = nlohmann::json::parse(read_text((folder / "out" / "failures.json").string()));
    ASSERT_EQ(failures.size(), 2u) << failures.dump(1);
    for (const auto& failure : failures) {
        EXPECT_EQ(failure.at("related_pin"), "B");
        EXPECT_EQ(failure.at("pin"), "Y");
        std::string reason = failure.at("reason");
        EXPECT_NE(reason.find("after 2 stop doublings"), std::string::npos) << reason;
        ASSERT_TRUE(failure.at("run_folder").is_string());
        EXPECT_TRUE(fs::exists(failure.at("run_folder").get<std::string>()));
    }

    auto nldm = nlohmann::json::parse(read_text(options.out));
    ASSERT_EQ(nldm.at("arcs").size(), 1u);
    const auto& group = nldm.at("arcs")[0];
    EXPECT_EQ(group.at("related_pin"), "A");
    EXPECT_EQ(group.at("pin"), "Y");
    for (const char* table : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
        EXPECT_TRUE(group.contains(table)) << table;
    EXPECT_EQ(nldm.at("failures"), failures);
}
