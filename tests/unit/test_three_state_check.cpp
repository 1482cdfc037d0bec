#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <set>
#include <sstream>

#include "nldm/characterise.h"
#include "nldm/config.h"
#include "nldm/three_state_check.h"
#include "spice/deck.h"
#include "spice/measure.h"
#include "spice/runner.h"
#include "util/error.h"
#include "util/files.h"

#include "spice_fixtures.h"

using namespace stackarc;
using namespace stackarc::test;
namespace fs = std::filesystem;
using nlohmann::json;

namespace {

Table corners_table() {
    // every corner differs
    return {{0.01, 0.1, 0.5, 1.5}, {0.005, 0.02, 0.08}, {{1, 2, 3}, {4, 5, 7}, {8, 11, 13}, {17, 19, 23}}};
}

json ebufn_nldm(double capacitance) {
    return json::parse(R"({"cell": "sky130_fd_sc_hd__ebufn_2", "pins": {"Z": {"direction": "output", "three_state": "TE_B",
        "max_capacitance": 0.14}}})")
        .patch(json::parse(R"([{"op": "add", "path": "/pins/Z/capacitance", "value": )" + std::to_string(capacitance) + "}]"));
}

std::string three_state_case(const std::string& name) { return kSource + "/tests/cases/three_state/" + name; }

json case_json(const std::string& name) { return read_json_file(three_state_case(name), "test case"); }

template <typename Step>
std::string input_error_of(Step step) {
    try {
        step();
    } catch (const InputError& error) {
        return error.what();
    }
    return "";
}

ThreeStatePoint combinational_point() {
    ThreeStatePoint point;
    point.cell = kEbufn;
    point.label = "A->Z combinational rise/rise";
    point.type = TimingType::combinational;
    point.input_edge = RiseFall::rise;
    point.output_edge = RiseFall::rise;
    point.related_pin = "A";
    point.pin = "Z";
    point.side = {{"TE_B", 0}};
    point.slew_ns = 0.1;
    point.load_pf = 0.02;
    point.placed_pf = 0.015;
    point.table_delay_ns = 0.35;
    point.table_transition_ns = 0.28;
    point.has_transition = true;
    return point;
}

ThreeStatePoint disable_point() {
    ThreeStatePoint point = combinational_point();
    point.label = "TE_B->Z three_state_disable when A rise/fall";
    point.type = TimingType::three_state_disable;
    point.output_edge = RiseFall::fall;
    point.related_pin = "TE_B";
    point.side = {{"A", 1}};
    point.placed_pf = 0;
    point.table_delay_ns = 0.03;
    point.table_transition_ns = 0;
    point.has_transition = false;
    return point;
}

std::string report_of(const ThreeStatePoint& point, const DeckResult& result, ThreeStateTally& tally) {
    std::ostringstream out;
    report_three_state_point(point, result, tally, out);
    return out.str();
}

DeckResult result_of(const std::string& line) {
    DeckResult result;
    result.ran = true;
    result.lines = {line};
    return result;
}

}  // namespace

// STAND-IN CHECK
TEST(ThreeStateCheck, GridPointAndAPointBetweenInBothAxes) {
    auto points = three_state_check_points(corners_table());
    ASSERT_EQ(points.size(), 2u);
    EXPECT_DOUBLE_EQ(points[0].first, 0.5);
    EXPECT_DOUBLE_EQ(points[0].second, 0.02);
    EXPECT_DOUBLE_EQ(points[1].first, 0.3);
    EXPECT_DOUBLE_EQ(points[1].second, 0.0125);
    EXPECT_THROW(three_state_check_points({{0.1}, {0.01}, {{1.0}}}), InputError);
}

TEST(ThreeStateCheck, PlacedLoadNeedsTheCapacitance) {
    EXPECT_NEAR(three_state_placed_pf(ebufn_nldm(0.005), "Z", 0.0125), 0.0075, 1e-15);
    EXPECT_THROW(three_state_placed_pf(ebufn_nldm(0.005), "Z", 0.005), InputError);
    json without = ebufn_nldm(0.005);
    without["pins"]["Z"].erase("capacitance");
    EXPECT_THROW(three_state_placed_pf(without, "Z", 0.0125), InputError);
    EXPECT_THROW(three_state_placed_pf(ebufn_nldm(0.005), "Y", 0.0125), InputError);
}

TEST(ThreeStateCheck, FivePercentOrTwoPicosecondsInBothSenses) {
    EXPECT_EQ(three_state_point_miss(0.1049, 0.1), "");
    EXPECT_EQ(three_state_point_miss(0.0951, 0.1), "");
    EXPECT_NE(three_state_point_miss(0.1052, 0.1), "");
    EXPECT_NE(three_state_point_miss(0.0948, 0.1), "");
    EXPECT_EQ(three_state_point_miss(0.0219, 0.020), "");
    EXPECT_NE(three_state_point_miss(0.0221, 0.020), "");
    EXPECT_NE(three_state_point_miss(0.0179, 0.020), "");
    EXPECT_NE(three_state_point_miss(NAN, 0.020), "");
}

TEST(ThreeStateCheck, MissingMismatchedOrGarbledInputsFail) {
    fs::path folder = test_folder("inputs");
    CheckThreeStateOptions options;
    options.config = kSource + "/config/sky130hd.toml";
    options.corner = "tt";
    options.work = folder.string();
    options.arcs = {(folder / "none.arcs.json").string()};
    options.nldm = {(folder / "none.nldm.json").string()};
    EXPECT_THROW(run_check_three_state(options), std::exception);

    write_if_changed((folder / "garbled.json").string(), "{\"cell\": ");
    options.arcs = {(folder / "garbled.json").string()};
    options.nldm = {(folder / "garbled.json").string()};
    EXPECT_THROW(run_check_three_state(options), std::exception);

    options.arcs = {kSource + "/tests/cases/check_arcs/test_ebufn.arcs.json"};
    options.nldm = {};
    EXPECT_THROW(run_check_three_state(options), InputError);
}

TEST(ThreeStateCheck, ListWithoutAThreeStateCellFails) {
    fs::path folder = test_folder("none");
    CheckThreeStateOptions options;
    options.config = kSource + "/config/sky130hd.toml";
    options.corner = "tt";
    options.work = folder.string();
    options.arcs = {kSource + "/tests/cases/characterise/nand4_2_held_b.arcs.json"};
    write_if_changed((folder / "nldm.json").string(), "{\"cell\": \"sky130_fd_sc_hd__nand4_2\", \"pins\": {}, \"arcs\": []}");
    options.nldm = {(folder / "nldm.json").string()};
    EXPECT_THROW(run_check_three_state(options), InputError);
}

// STEPS OF THE CHECK
TEST(ThreeStateCheck, StartNeedsOneNldmPerArcs) {
    fs::path folder = test_folder("start_run");
    CheckThreeStateOptions options;
    options.config = kSource + "/config/sky130hd.toml";
    options.corner = "tt";
    options.work = folder.string();
    options.arcs = {three_state_case("ebufn_2.arcs.json")};
    options.nldm = {three_state_case("ebufn_2.nldm.json")};
    ThreeStateRun run = start_three_state_run(options);
    EXPECT_EQ(run.corner.name, "tt");
    EXPECT_EQ(run.work, fs::absolute(folder).string());
    EXPECT_EQ(run.model_file, (fs::absolute(folder) / "models" / "tt.spice").string());
    EXPECT_TRUE(fs::exists(run.model_file));
    EXPECT_TRUE(fs::exists(fs::path(run.template_dir) / "check_point.sp"));

    options.nldm = {};
    EXPECT_NE(input_error_of([&] { start_three_state_run(options); }).find("needs one nldm.json for each arcs.json"),
              std::string::npos);
    options.arcs = {};
    EXPECT_NE(input_error_of([&] { start_three_state_run(options); }).find("needs one nldm.json for each arcs.json"),
              std::string::npos);
    options.arcs = {three_state_case("ebufn_2.arcs.json")};
    options.nldm = {three_state_case("ebufn_2.nldm.json")};
    options.corner = "nokit";
    EXPECT_THROW(start_three_state_run(options), std::exception);
}

TEST(ThreeStateCheck, SetupReadsTheCellAndItsThreeStatePins) {
    std::set<std::string> pins;
    CellSetup setup = three_state_setup(case_json("ebufn_2.arcs.json"), "ebufn_2.arcs.json", pins);
    EXPECT_EQ(setup.cell, kEbufn);
    EXPECT_EQ(setup.netlist, fs::absolute("tests/cases/netlists/" + kEbufn + ".spice").string());
    EXPECT_EQ(setup.ports, (std::vector<std::string>{"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"}));
    EXPECT_EQ(setup.power, "VPWR");
    EXPECT_EQ(setup.ground, "VGND");
    EXPECT_EQ(setup.nwell, "VPB");
    EXPECT_EQ(setup.pwell, "VNB");
    EXPECT_EQ(pins, std::set<std::string>{"Z"});

    std::set<std::string> none;
    three_state_setup(case_json("inv_1.arcs.json"), "inv_1.arcs.json", none);
    EXPECT_TRUE(none.empty());

    json without_ground = case_json("ebufn_2.arcs.json");
    without_ground.erase("ground");
    std::string message = input_error_of([&] { three_state_setup(without_ground, "ebufn_2.arcs.json", pins); });
    EXPECT_EQ(message.rfind("ebufn_2.arcs.json: arcs file lacks a key", 0), 0u) << message;
    json garbled = case_json("ebufn_2.arcs.json");
    garbled["outputs"][0].erase("three_state");
    EXPECT_THROW(three_state_setup(garbled, "ebufn_2.arcs.json", pins), InputError);
    garbled = case_json("ebufn_2.arcs.json");
    garbled["ports"] = "A TE_B";
    EXPECT_THROW(three_state_setup(garbled, "ebufn_2.arcs.json", pins), InputError);
}

TEST(ThreeStateCheck, PointsOfEveryStateAndEdge) {
    json arcs = case_json("ebufn_2.arcs.json");
    json nldm = case_json("ebufn_2.nldm.json");
    auto points = three_state_points(arcs, nldm, {"Z"}, kEbufn, "nldm.json");
    ASSERT_EQ(points.size(), 12u);
    std::map<std::string, int> per_type;
    for (const auto& point : points) ++per_type[name(point.type)];
    EXPECT_EQ(per_type, (std::map<std::string, int>{{"combinational", 4}, {"three_state_disable", 4}, {"three_state_enable", 4}}));

    // Grid point of the first edge, where the tables give their own entries
    const ThreeStatePoint& first = points[0];
    EXPECT_EQ(first.label, "A->Z combinational rise/rise");
    EXPECT_EQ(first.side, (std::map<std::string, int>{{"TE_B", 0}}));
    EXPECT_DOUBLE_EQ(first.slew_ns, 0.1);
    EXPECT_DOUBLE_EQ(first.load_pf, 0.02);
    EXPECT_NEAR(first.placed_pf, 0.02 - nldm["pins"]["Z"]["capacitance"].get<double>(), 1e-15);
    EXPECT_NEAR(first.table_delay_ns, nldm["arcs"][0]["cell_rise"]["values"][1][1].get<double>(), 1e-12);
    EXPECT_NEAR(first.table_transition_ns, nldm["arcs"][0]["rise_transition"]["values"][1][1].get<double>(), 1e-12);
    EXPECT_TRUE(first.has_transition);

    for (const auto& point : points) {
        SCOPED_TRACE(point.label);
        if (point.type == TimingType::three_state_enable) {
            EXPECT_NE(point.label.find(" when "), std::string::npos);
            EXPECT_GT(point.placed_pf, 0);
        }
        if (point.type == TimingType::three_state_disable) {
            EXPECT_EQ(point.placed_pf, 0);
            EXPECT_FALSE(point.has_transition);
            EXPECT_EQ(point.table_transition_ns, 0);
        }
    }
    EXPECT_TRUE(three_state_points(arcs, nldm, {}, kEbufn, "nldm.json").empty());
}

TEST(ThreeStateCheck, PointsNeedEveryGroupAndTable) {
    json arcs = case_json("ebufn_2.arcs.json");
    json nldm = case_json("ebufn_2.nldm.json");
    auto points_of = [&](const json& tables) { return three_state_points(arcs, tables, {"Z"}, kEbufn, "nldm.json"); };

    json without_group = nldm;
    without_group["arcs"].erase(1);
    EXPECT_EQ(input_error_of([&] { points_of(without_group); }), "nldm.json: has no timing group TE_B->Z three_state_enable when !A");

    json without_table = nldm;
    without_table["arcs"][0].erase("cell_fall");
    EXPECT_EQ(input_error_of([&] { points_of(without_table); }),
              "nldm.json: has no table cell_fall of A->Z combinational");

    json short_row = nldm;
    short_row["arcs"][0]["cell_rise"]["values"][1].erase(2);
    EXPECT_NE(input_error_of([&] { points_of(short_row); }).find("table row does not match index_2"), std::string::npos);

    json without_capacitance = nldm;
    without_capacitance["pins"]["Z"].erase("capacitance");
    EXPECT_NE(input_error_of([&] { points_of(without_capacitance); }).find("three-state pin Z has no capacitance"),
              std::string::npos);
}

TEST(ThreeStateCheck, ReadCellAddsOnlyThreeStateCells) {
    ThreeStateRun run;
    run.model_file = "tt.spice";
    run.template_dir = kSource + "/templates";
    run.corner.name = "tt";
    read_three_state_cell(run, three_state_case("inv_1.arcs.json"), three_state_case("inv_1.nldm.json"));
    EXPECT_TRUE(run.setups.empty());
    EXPECT_TRUE(run.points.empty());

    read_three_state_cell(run, three_state_case("ebufn_2.arcs.json"), three_state_case("ebufn_2.nldm.json"));
    read_three_state_cell(run, three_state_case("ebufn_2.arcs.json"), three_state_case("ebufn_2.nldm.json"));
    ASSERT_EQ(run.setups.size(), 2u);
    EXPECT_EQ(run.setups[1].model_file, "tt.spice");
    EXPECT_EQ(run.setups[1].corner.name, "tt");
    ASSERT_EQ(run.points.size(), 24u);
    ASSERT_EQ(run.setup_of.size(), 24u);
    EXPECT_EQ(run.setup_of[11], 0u);
    EXPECT_EQ(run.setup_of[12], 1u);

    std::string message = input_error_of(
        [&] { read_three_state_cell(run, three_state_case("ebufn_2.arcs.json"), three_state_case("inv_1.nldm.json")); });
    EXPECT_EQ(message, three_state_case("inv_1.nldm.json") + ": is not the NLDM file of " + kEbufn);
    EXPECT_THROW(read_three_state_cell(run, three_state_case("none.arcs.json"), three_state_case("ebufn_2.nldm.json")),
                 std::exception);
    EXPECT_EQ(run.setups.size(), 2u);
}

TEST(ThreeStateCheck, DeckPerTimingType) {
    fs::path folder = test_folder("decks");
    CellSetup setup = ebufn_setup(folder);

    Deck deck = three_state_deck(combinational_point(), setup, 3);
    EXPECT_EQ(deck.name, "check_3");
    EXPECT_EQ(deck.includes, (std::vector<std::string>{setup.model_file, setup.netlist}));
    EXPECT_NE(deck.text.find("Cplaced Z 0 1.5e-14\n"), std::string::npos) << deck.text;
    EXPECT_NE(deck.text.find("val=0.36 rise=1 targ v(Z) val=1.44 rise=1"), std::string::npos) << deck.text;
    EXPECT_EQ(deck.text.find(".ic"), std::string::npos);

    ThreeStatePoint enable = combinational_point();
    enable.type = TimingType::three_state_enable;
    EXPECT_NE(three_state_deck(enable, setup, 0).text.find(".ic v(Z)=0\n"), std::string::npos);
    enable.output_edge = RiseFall::fall;
    deck = three_state_deck(enable, setup, 0);
    EXPECT_NE(deck.text.find(".ic v(Z)=1.8\n"), std::string::npos);
    EXPECT_NE(deck.text.find("val=1.44 fall=1 targ v(Z) val=0.36 fall=1"), std::string::npos) << deck.text;

    deck = three_state_deck(disable_point(), setup, 0);
    EXPECT_NE(deck.text.find("Vhold Z 0 0.9\n"), std::string::npos) << deck.text;
    EXPECT_NE(deck.text.find("at=4.5e-11"), std::string::npos) << deck.text;
    EXPECT_EQ(deck.text.find("Cplaced"), std::string::npos);

    setup.template_dir = (folder / "no_templates").string();
    EXPECT_THROW(three_state_deck(disable_point(), setup, 0), std::exception);
}

// The time step is a twentieth of the lesser of the slew and the transition, within 0.2 to 2 ps
TEST(ThreeStateCheck, DeckStepFollowsTheFasterEdge) {
    CellSetup setup = ebufn_setup(test_folder("steps"));
    auto step_of = [&](double slew_ns, double transition_ns) {
        ThreeStatePoint point = combinational_point();
        point.slew_ns = slew_ns;
        point.table_transition_ns = transition_ns;
        std::string text = three_state_deck(point, setup, 0).text;
        size_t start = text.find("\ntran ");
        if (start == std::string::npos) return std::string("no tran card");
        start += 6;
        return text.substr(start, text.find(' ', start) - start);
    };
    EXPECT_EQ(step_of(0.02, 0.03), "1e-12");
    EXPECT_EQ(step_of(0.03, 0.02), "1e-12");
    EXPECT_EQ(step_of(0.001, 0.03), "2e-13");
    EXPECT_EQ(step_of(1.0, 0.5), "2e-12");
    EXPECT_EQ(step_of(0.1, 0.0), "5e-13");
}

TEST(ThreeStateCheck, ReportCountsPassMissAndFail) {
    ThreeStateTally tally;
    std::string text = report_of(combinational_point(), result_of("@point 0 3.5e-10 2.8e-10"), tally);
    EXPECT_EQ(text,
              "  pass " + kEbufn + " A->Z combinational rise/rise at slew 100 ps, index 20 fF (15 fF placed): delay table 350 ps, "
              "ngspice 350 ps\n"
              "  pass " + kEbufn + " A->Z combinational rise/rise at slew 100 ps, index 20 fF (15 fF placed): transition table "
              "280 ps, ngspice 280 ps\n");
    EXPECT_EQ(tally.misses, 0);
    EXPECT_EQ(tally.failures, 0);

    text = report_of(combinational_point(), result_of("@point 0 4e-10 2.8e-10"), tally);
    EXPECT_EQ(text.rfind("  miss ", 0), 0u) << text;
    EXPECT_NE(text.find("delay table 350 ps, ngspice 400 ps, off by -50 ps"), std::string::npos) << text;
    EXPECT_NE(text.find("\n  pass "), std::string::npos) << text;
    EXPECT_EQ(tally.misses, 1);

    text = report_of(disable_point(), result_of("@point 0 3e-11 1e-4"), tally);
    EXPECT_EQ(text, "  pass " + kEbufn + " TE_B->Z three_state_disable when A rise/fall at slew 100 ps, index 20 fF: delay table "
                    "30 ps, ngspice 30 ps\n");
    EXPECT_EQ(tally.misses, 1);
    EXPECT_EQ(tally.failures, 0);

    text = report_of(combinational_point(), result_of("@point 0 3.5e-10 garbled"), tally);
    EXPECT_NE(text.find("fail"), std::string::npos);
    EXPECT_NE(text.find("unreadable measure 'garbled'"), std::string::npos) << text;
    text = report_of(combinational_point(), result_of("@point 0 3.5e-10"), tally);
    EXPECT_NE(text.find("expected 2 measures, got 1"), std::string::npos) << text;
    DeckResult silent;
    silent.ran = true;
    text = report_of(combinational_point(), silent, tally);
    EXPECT_NE(text.find("no result line"), std::string::npos) << text;
    EXPECT_EQ(tally.failures, 3);
    EXPECT_EQ(tally.misses, 1);
}

TEST(ThreeStateCheck, RunThatDidNotRunGivesItsReason) {
    ThreeStateTally tally;
    DeckResult stopped;
    stopped.message = "ngspice exited with status 1";
    std::string text = report_of(combinational_point(), stopped, tally);
    EXPECT_EQ(text.rfind("  fail ", 0), 0u) << text;
    EXPECT_NE(text.find(": ngspice exited with status 1\n"), std::string::npos) << text;
    EXPECT_EQ(tally.failures, 1);
}

// One disable point through ngspice, on one thread
TEST(ThreeStateCheck, RunGivesOneResultPerDeck) {
    if (!std::getenv("PDK_ROOT")) GTEST_FAIL() << "PDK_ROOT is not set";
    fs::path folder = test_folder("run");
    ThreeStateRun run;
    run.corner.name = "tt";
    run.work = folder.string();
    run.setups = {ebufn_setup(folder)};
    run.points = {disable_point()};
    run.setup_of.push_back(0);
    run.decks = {three_state_deck(run.points[0], run.setups[0], 0)};
    run_three_state_decks(run, 1);
    ASSERT_EQ(run.results.size(), 1u);
    EXPECT_TRUE(run.results[0].ran) << run.results[0].message;
    EXPECT_FALSE(run.results[0].cached);
    PointValues values = read_points(run.results[0].lines, {0}, 2);
    ASSERT_TRUE(values.values.count(0)) << values.failed[0];
    EXPECT_GT(values.values[0][0], 0);
    EXPECT_LT(values.values[0][0], 1e-9);
    EXPECT_TRUE(fs::exists(folder / "cache"));
}
