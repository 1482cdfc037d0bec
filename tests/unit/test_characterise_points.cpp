#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <stdexcept>

#include "nldm/characterise_stages.h"
#include "spice/runner.h"
#include "spice_fixtures.h"
#include "test_folder.h"

using namespace stackarc;
using stackarc::test::test_folder;
namespace fs = std::filesystem;

namespace {

const std::string kSource = STACKARC_SOURCE_DIR;

StateEdgeTable edge_table(const std::string& label, const std::string& pin, const std::string& type = "combinational") {
    StateEdgeTable table;
    table.related_pin = "A";
    table.pin = pin;
    table.input_edge = RiseFall::rise;
    table.output_edge = RiseFall::fall;
    table.label = label;
    table.timing_type = timing_type_of(type, "test timing_type");
    return table;
}

// A context with the project's grid and templates and no runner
CharacteriseContext bare_context() {
    CharacteriseContext context;
    context.setup = test::rail_setup("sky130_fd_sc_hd__inv_1", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"});
    context.setup.netlist = "inv_1.spice";
    context.setup.model_file = "tt.spice";
    context.grid = read_config(kSource + "/config/sky130hd.toml").grid;
    return context;
}

// Results linear in slew and load on every point and centre of the pair edge's grid
void fill_linear(CharacteriseContext& context, size_t table, const PinPairEdge& pair_edge) {
    std::vector<double> slews = pair_edge.slews, loads = pair_edge.loads;
    for (size_t i = 0; i + 1 < pair_edge.slews.size(); ++i) slews.push_back(0.5 * (pair_edge.slews[i] + pair_edge.slews[i + 1]));
    for (size_t j = 0; j + 1 < pair_edge.loads.size(); ++j) loads.push_back(0.5 * (pair_edge.loads[j] + pair_edge.loads[j + 1]));
    for (double slew : slews)
        for (double load : loads)
            context.results[table].points[{slew, load}] = {0.05 + 0.2 * slew + 3.0 * load, 0.02 + 0.1 * slew + 5.0 * load};
}

}  // namespace

// FAILED TABLES
TEST(PointRuns, FailedTableFailsItsPinPairEdgeWithItsReason) {
    CharacteriseContext context;
    context.tables = {edge_table("A->Y/B/rise", "Y"), edge_table("A->Y/!B/rise", "Y"), edge_table("B->Y/A/rise", "Y")};
    context.results.resize(3);
    context.pair_edges.resize(2);
    context.pair_edges[0].tables = {0, 1};
    context.pair_edges[1].tables = {2};

    context.results[1].failed = true;
    context.results[1].reason = "no output edge";
    context.results[1].run_folder = "failed/round1_s1_a2_c0";
    fail_pair_edges_of_failed_tables(context);
    EXPECT_TRUE(context.pair_edges[0].failed);
    EXPECT_EQ(context.pair_edges[0].reason, "A->Y/!B/rise: no output edge");
    EXPECT_EQ(context.pair_edges[0].run_folder, "failed/round1_s1_a2_c0");
    EXPECT_FALSE(context.pair_edges[1].failed);

    // a later failure of the other state leaves the first reason
    context.results[0].failed = true;
    context.results[0].reason = "output transition does not grow with load";
    fail_pair_edges_of_failed_tables(context);
    EXPECT_EQ(context.pair_edges[0].reason, "A->Y/!B/rise: no output edge");
    EXPECT_FALSE(context.pair_edges[1].failed);
}

// A point that fails is retried with its stop time doubled, and on the last attempt its table
// fails with the point, the reason and the kept run.
TEST(PointRuns, FailedPointIsRetriedThenFailsItsTable) {
    fs::path folder = test_folder("point_results");
    CharacteriseContext context = bare_context();
    Runner runner((folder / "runs").string(), (folder / "cache").string(), 1);
    context.runner = &runner;
    context.failed_dir = folder / "failed";
    context.tables = {edge_table("A->Y/always/rise", "Y")};
    context.results.resize(1);

    PointRequests requests = {{0, {{0.1, 0.01, 1.0, 0.05}, {0.2, 0.01, 1.0, 0.05}}}};
    PointDecks decks = point_decks(context, requests, "round1", 0);
    ASSERT_EQ(decks.decks.size(), 1u);
    EXPECT_EQ(decks.decks[0].name, "round1_s0_a0_c0");
    DeckResult result;
    result.ran = true;
    result.lines = {"@point 0 3e-11 5e-11 0.01", "@point 1 4e-11 6e-11 0.9"};

    PointRequests retry = take_point_results(context, decks, {result}, 0);
    ASSERT_EQ(retry.size(), 1u);
    ASSERT_EQ(retry.at(0).size(), 1u);
    EXPECT_DOUBLE_EQ(retry.at(0)[0][0], 0.2);
    EXPECT_DOUBLE_EQ(retry.at(0)[0][2], 2.0);
    EXPECT_NEAR(context.results[0].points.at({0.1, 0.01}).delay_ns, 0.03, 1e-12);
    EXPECT_NEAR(context.results[0].points.at({0.1, 0.01}).transition_ns, 0.05, 1e-12);
    EXPECT_FALSE(context.results[0].failed);

    decks = point_decks(context, retry, "round1", 2);
    result.lines = {"@point 0 4e-11 6e-11 0.9"};
    EXPECT_TRUE(take_point_results(context, decks, {result}, 2).empty());
    ASSERT_TRUE(context.results[0].failed);
    EXPECT_EQ(context.results[0].reason, "slew 0.2 ns, load 0.01 pF: output at 0.9 V at the stop time after 2 stop doublings");
    EXPECT_EQ(context.results[0].run_folder, (folder / "failed" / "round1_s0_a2_c0").string());
    EXPECT_TRUE(fs::exists(folder / "failed" / "round1_s0_a2_c0" / "deck.sp"));
}

TEST(PointRuns, GarbledLineOrDeckThatDidNotRunFailsItsPoints) {
    fs::path folder = test_folder("point_garbled");
    CharacteriseContext context = bare_context();
    Runner runner((folder / "runs").string(), (folder / "cache").string(), 1);
    context.runner = &runner;
    context.failed_dir = folder / "failed";
    context.tables = {edge_table("A->Y/always/rise", "Y")};
    context.results.resize(1);
    PointDecks decks = point_decks(context, {{0, {{0.1, 0.01, 1.0, 0.05}}}}, "round1", 0);

    DeckResult garbled;
    garbled.ran = true;
    garbled.lines = {"@point 0 3e-11 5e-11x 0.01"};
    EXPECT_EQ(take_point_results(context, decks, {garbled}, 0).at(0).size(), 1u);
    EXPECT_TRUE(context.results[0].points.empty());

    DeckResult not_run;
    not_run.ran = false;
    not_run.message = "cannot start ngspice";
    not_run.lines = {"@point 0 3e-11 5e-11 0.01"};
    take_point_results(context, decks, {not_run}, 2);
    EXPECT_TRUE(context.results[0].points.empty());
    ASSERT_TRUE(context.results[0].failed);
    EXPECT_NE(context.results[0].reason.find("cannot start ngspice after 2 stop doublings"), std::string::npos)
        << context.results[0].reason;
}

// A disable point does not depend on the load: the loads of one slew share one deck point
TEST(PointRuns, DisablePointsOfOneSlewShareASimulation) {
    CharacteriseContext context = bare_context();
    context.tables = {edge_table("TE_B->Z/A/rise", "Z", "three_state_disable")};
    context.results.resize(1);
    PointRequests requests = {{0, {{0.1, 0.01, 0.8}, {0.1, 0.05, 0.8}, {0.3, 0.01, 1.1}}}};
    PointDecks decks = point_decks(context, requests, "round1", 0);
    ASSERT_EQ(decks.simulated.size(), 1u);
    EXPECT_EQ(decks.simulated[0].size(), 2u);
    EXPECT_EQ(decks.requested[0][0].size(), 2u);

    DeckResult result;
    result.ran = true;
    result.lines = {"@point 0 5e-11 1e-4 1e-6", "@point 1 7e-11 1e-4 1e-6"};
    EXPECT_TRUE(take_point_results(context, decks, {result}, 0).empty());
    EXPECT_EQ(context.results[0].points.size(), 3u);
    EXPECT_NEAR(context.results[0].points.at({0.1, 0.05}).delay_ns, 0.05, 1e-12);
    EXPECT_DOUBLE_EQ(context.results[0].points.at({0.1, 0.05}).transition_ns, 0.0);
}

// MAXIMUM LOAD
TEST(MaximumLoad, ProbesOfEveryTableButDisableOnesAddTheOwnCapacitance) {
    CharacteriseContext context = bare_context();
    context.tables = {edge_table("A->Z", "Z"), edge_table("TE_B->Z", "Z", "three_state_disable"), edge_table("A->Y", "Y")};
    context.setup.own_capacitance_pf["Z"] = 0.005;
    PointRequests probes = load_probes(context);
    ASSERT_EQ(probes.size(), 2u);
    ASSERT_EQ(probes.at(0).size(), 4u);
    EXPECT_DOUBLE_EQ(probes.at(0)[0][0], context.grid.slew_max_ns);
    EXPECT_DOUBLE_EQ(probes.at(0)[0][1], 0.005 + 0.004);
    EXPECT_DOUBLE_EQ(probes.at(0)[3][0], context.grid.slew_min_ns);
    EXPECT_DOUBLE_EQ(probes.at(0)[3][1], 0.005 + 0.2);
    EXPECT_DOUBLE_EQ(probes.at(2)[0][1], 0.004);
}

// The slow line crosses the transition limit at the first estimate; the run there corrects it
TEST(MaximumLoad, LineFromTwoProbesAndItsCorrection) {
    CharacteriseContext context = bare_context();
    const double slow = context.grid.slew_max_ns, fast = context.grid.slew_min_ns;
    const double limit = context.grid.max_output_transition_ns;
    context.tables = {edge_table("A->Y/rising", "Y"), edge_table("A->Y/flat", "Y"), edge_table("A->Y/fast flat", "Y")};
    context.results.resize(3);
    auto set_line = [&](size_t table, double slew, double intercept, double slope) {
        for (double load : {0.004, 0.2}) context.results[table].points[{slew, load}] = {0.1, intercept + slope * load};
    };
    set_line(0, slow, 0.2, 5.0);
    set_line(0, fast, 0.01, 4.0);
    set_line(1, slow, 0.2, 0.0);
    set_line(1, fast, 0.01, 4.0);
    set_line(2, slow, 0.2, 5.0);
    set_line(2, fast, 0.01, -0.1);

    PointRequests requests = estimate_max_loads(context);
    ASSERT_EQ(requests.size(), 1u);
    const double first = (limit - 0.2) / 5.0;
    EXPECT_NEAR(context.results[0].max_load_pf, first, 1e-12);
    EXPECT_NEAR(requests.at(0)[0][1], first, 1e-12);
    EXPECT_NEAR(context.results[0].fast_estimate.slope_ns_per_pf, 4.0, 1e-9);
    for (size_t table : {1, 2}) {
        EXPECT_TRUE(context.results[table].failed) << table;
        EXPECT_EQ(context.results[table].reason, "output transition does not grow with load");
    }

    // the run at the estimate gives a transition 10% over the limit's rise above the intercept
    context.results[0].points[{slow, context.results[0].max_load_pf}] = {0.1, 0.2 + 1.1 * (limit - 0.2)};
    correct_max_loads(context);
    EXPECT_NEAR(context.results[0].max_load_pf, first / 1.1, 1e-9);
    EXPECT_NEAR(context.results[0].estimate.slope_ns_per_pf, 5.0 * 1.1, 1e-9);
}

// BASE GRID
TEST(BaseGrid, SmallestMaximumLoadOfThePinInBothOrders) {
    for (bool swapped : {false, true}) {
        CharacteriseContext context = bare_context();
        context.base_slews = {0.01, 0.1, 1.5};
        context.tables = {edge_table("A->Z/rise", "Z"), edge_table("A->Z/fall", "Z"), edge_table("TE_B->Y", "Y", "three_state_disable")};
        context.results.resize(3);
        context.results[0].max_load_pf = swapped ? 2.81 : 1.14;
        context.results[1].max_load_pf = swapped ? 1.14 : 2.81;
        context.setup.own_capacitance_pf["Z"] = 0.005;
        context.pair_edges.resize(2);
        context.pair_edges[0].tables = {0, 1};
        context.pair_edges[1].tables = {2};
        lay_base_grids(context);

        const PinPairEdge& z = context.pair_edges[0];
        EXPECT_FALSE(z.failed);
        EXPECT_EQ(z.slews, context.base_slews);
        ASSERT_EQ(z.loads.size(), static_cast<size_t>(context.grid.base_points));
        EXPECT_DOUBLE_EQ(z.loads.front(), context.grid.load_min_pf + 0.005);
        EXPECT_DOUBLE_EQ(z.loads.back(), 1.14);
        EXPECT_DOUBLE_EQ(context.max_load.at("Z"), 1.14);

        // a pin whose only tables are disable tables has no maximum load
        EXPECT_TRUE(context.pair_edges[1].failed);
        EXPECT_EQ(context.pair_edges[1].reason, "TE_B->Y: no table of Y gave a maximum load");
    }
}

// ROUNDS
TEST(Rounds, MissingPointsAreGridPointsAndCentresNotYetRun) {
    CharacteriseContext context = bare_context();
    context.tables = {edge_table("A->Y/rise", "Y"), edge_table("TE_B->Z/rise", "Z", "three_state_disable"),
                      edge_table("A->X/rise", "X")};
    context.results.resize(3);
    context.results[0].estimate = {0.1, 4.0};
    context.results[0].fast_estimate = {0.01, 3.0};
    context.results[0].points[{0.1, 0.01}] = {0.05, 0.06};
    context.pair_edges.resize(3);
    for (size_t k = 0; k < 3; ++k) {
        context.pair_edges[k].tables = {k};
        context.pair_edges[k].slews = {0.1, 0.3};
        context.pair_edges[k].loads = {0.01, 0.03};
    }
    context.pair_edges[2].failed = true;

    PointRequests requests = missing_points(context);
    ASSERT_EQ(requests.size(), 2u);
    ASSERT_EQ(requests.at(0).size(), 4u);
    const auto& centre = requests.at(0).back();
    EXPECT_DOUBLE_EQ(centre[0], 0.2);
    EXPECT_DOUBLE_EQ(centre[1], 0.02);
    EXPECT_DOUBLE_EQ(centre[2], stop_ns(0.2, 0.02, context.results[0].estimate));
    EXPECT_DOUBLE_EQ(centre[3], expected_transition_ns(context.results[0].fast_estimate, context.results[0].estimate, 0.2, 0.02,
                                                       context.grid.slew_min_ns, context.grid.slew_max_ns));
    ASSERT_EQ(requests.at(1).size(), 5u);
    EXPECT_EQ(requests.at(1)[0].size(), 3u);
    EXPECT_DOUBLE_EQ(requests.at(1)[0][2], disable_stop_ns(0.1));

    // nothing is left once every point has a result
    fill_linear(context, 0, context.pair_edges[0]);
    fill_linear(context, 1, context.pair_edges[1]);
    EXPECT_TRUE(missing_points(context).empty());
}

TEST(Rounds, GridGrowsOnlyWhereACentreMisses) {
    CharacteriseContext context = bare_context();
    context.tables = {edge_table("A->Y/rise", "Y")};
    context.results.resize(1);
    context.pair_edges.resize(1);
    PinPairEdge& pair_edge = context.pair_edges[0];
    pair_edge.tables = {0};
    pair_edge.slews = {0.01, 0.1, 1.0};
    pair_edge.loads = {0.001, 0.01, 0.1};
    fill_linear(context, 0, pair_edge);

    EXPECT_FALSE(grow_grids(context, 1));
    EXPECT_EQ(pair_edge.rounds, 1);
    EXPECT_LT(pair_edge.worst_excess, 1.0);
    EXPECT_EQ(pair_edge.slews.size() + pair_edge.loads.size(), 6u);

    context.results[0].points.at({0.5 * (0.01 + 0.1), 0.5 * (0.001 + 0.01)}).delay_ns *= 1.5;
    EXPECT_TRUE(grow_grids(context, 2));
    EXPECT_EQ(pair_edge.rounds, 2);
    EXPECT_GT(pair_edge.worst_excess, 1.0);
    EXPECT_EQ(pair_edge.slews.size() + pair_edge.loads.size(), 7u);
    EXPECT_TRUE(std::is_sorted(pair_edge.slews.begin(), pair_edge.slews.end()));
    EXPECT_TRUE(std::is_sorted(pair_edge.loads.begin(), pair_edge.loads.end()));

    // a grid that has lost a point cannot be probed
    context.results[0].points.erase({0.01, 0.001});
    EXPECT_THROW(grow_grids(context, 3), std::out_of_range);
}

// REFINEMENT LIMIT
TEST(RefinementLimit, ExcessJustPastOneFailsThePairEdge) {
    CharacteriseContext context = bare_context();
    context.tables = {edge_table("A->Y/B/rise", "Y")};
    context.pair_edges.resize(3);
    for (auto& pair_edge : context.pair_edges) {
        pair_edge.tables = {0};
        pair_edge.input_edge = RiseFall::rise;
        pair_edge.slews = std::vector<double>(14, 0.1);
        pair_edge.loads = std::vector<double>(9, 0.01);
    }
    context.pair_edges[0].worst_excess = 1.0;
    context.pair_edges[1].worst_excess = 1.0001;
    context.pair_edges[2].worst_excess = 3.0;
    context.pair_edges[2].failed = true;
    context.pair_edges[2].reason = "earlier";
    fail_unrefined_pair_edges(context);

    EXPECT_FALSE(context.pair_edges[0].failed);
    EXPECT_TRUE(context.pair_edges[1].failed);
    EXPECT_EQ(context.pair_edges[1].reason,
              "A->Y/rise: interpolation still misses a centre probe by 1.0001 times the bound of 2% or 1 ps with 14 by 9 points");
    EXPECT_EQ(context.pair_edges[2].reason, "earlier");
}
