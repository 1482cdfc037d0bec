#include <gtest/gtest.h>

#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "csm/csm_check.h"
#include "csm/playback.h"
#include "csm/playback_command.h"
#include "playback_fixtures.h"

using namespace stackarc;
using namespace stackarc::csm;
using namespace playback_fixtures;
using nlohmann::json;
namespace fs = std::filesystem;

// PLAYBACK IN NGSPICE
// The test models of tests/cases/csm/inv_1 put the extracted inv_1 behind the model ports: the
// rise model is the cell itself, the fall model carries 10 fF more at its output.

TEST(PlaybackRuns, PassThroughModelMatchesAndSlowedModelMisses) {
    Bench bench = make_bench(kGoodPoints);
    ASSERT_EQ(run_playback(bench.options), 0);

    auto rows = read_playback_csv((bench.cell_dir / "playback.csv").string());
    ASSERT_EQ(rows.size(), 8u);
    for (const auto& row : rows) {
        ASSERT_TRUE(row.measured()) << row.model << " " << row.shape << "/" << row.load << ": " << row.reason;
        if (row.model == "inv_1_a_rise") {
            EXPECT_EQ(row.status, "pass") << row.reason;
            EXPECT_NEAR(*row.model_delay_ps, *row.netlist_delay_ps, 0.1) << row.shape << "/" << row.load;
            EXPECT_NEAR(*row.model_slew_ps, *row.netlist_slew_ps, 0.1) << row.shape << "/" << row.load;
            EXPECT_GT(*row.netlist_delay_ps, 10.0);
        } else {
            EXPECT_EQ(row.status, "miss");
            EXPECT_GT(*row.model_delay_ps, *row.netlist_delay_ps + 2.0);
        }
    }
    ModelFile written = read_model_file((bench.cell_dir / "csm.sp").string());
    ASSERT_EQ(written.subcircuits.size(), 1u);
    EXPECT_EQ(written.subcircuits[0].name, "inv_1_a_rise");
    EXPECT_TRUE(contains(written.subcircuits[0].text, "* A->Y/always/rise: the extracted cell unchanged\n"));

    // check-csm on the same folder
    CheckCsmOptions check;
    check.config = bench.options.config;
    check.pending = (bench.folder / "pending").string();
    check.csm = {bench.options.csm};
    write_if_changed(check.pending, "csm:*   an arc left out is named here\n");
    std::ostringstream report;
    EXPECT_EQ(check_csm(check, report), 1) << report.str();
    EXPECT_TRUE(contains(report.str(), "missing model: csm:sky130_fd_sc_hd__inv_1/A->Y/always/fall")) << report.str();
    write_if_changed(check.pending, "csm:sky130_fd_sc_hd__inv_1/A->Y/always/fall   10 fF slower, misses by 77 ps\n");
    report.str("");
    EXPECT_EQ(check_csm(check, report), 0) << report.str();
}

// A model whose output is held at its start level never crosses: after two stop doublings the
// point is a miss with that reason and no value.
TEST(PlaybackRuns, ModelThatNeverSwitchesHasNoCrossing) {
    Bench bench = make_bench("[[playback.shape]]\nname = \"exp_80p\"\nkind = \"exponential\"\ntau_ns = 0.08\n\n"
                             "[[playback.load]]\nname = \"c10f\"\nkind = \"capacitor\"\nc_pf = 0.010\n");
    std::string fitted = read_text((bench.cell_dir / "csm_fitted.sp").string());
    write_if_changed((bench.cell_dir / "csm_fitted.sp").string(),
                     replaced(fitted, "Cslow out vgnd 10f", "Rhold out vgnd 10"));
    ASSERT_EQ(run_playback(bench.options), 0);

    auto rows = read_playback_csv((bench.cell_dir / "playback.csv").string());
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].status, "pass");
    EXPECT_EQ(rows[1].model, "inv_1_a_fall");
    EXPECT_EQ(rows[1].status, "no_crossing");
    EXPECT_FALSE(rows[1].model_delay_ps.has_value());
    EXPECT_TRUE(contains(rows[1].reason, "model: no crossing")) << rows[1].reason;
    EXPECT_TRUE(contains(rows[1].reason, "after 2 stop doublings")) << rows[1].reason;
}

// A model whose error sits in its input row (10 fF too much at its input) is unseen with the ideal
// source and caught when the input is driven through 10 kOhm, because the delay is taken from the
// source.
TEST(PlaybackRuns, InputCapacitanceShowsThroughTheDriveResistance) {
    Bench bench = make_bench("[[playback.shape]]\nname = \"exp_80p\"\nkind = \"exponential\"\ntau_ns = 0.08\n\n"
                             "[[playback.load]]\nname = \"c10f\"\nkind = \"capacitor\"\nc_pf = 0.010\n\n"
                             "[[playback.load]]\nname = \"c10f_drive10k\"\nkind = \"capacitor\"\nc_pf = 0.010\n"
                             "drive_ohm = 10000\n");
    std::string fitted = read_text((bench.cell_dir / "csm_fitted.sp").string());
    write_if_changed((bench.cell_dir / "csm_fitted.sp").string(), replaced(fitted, "Cslow out vgnd 10f", "Cslow in vgnd 10f"));
    ASSERT_EQ(run_playback(bench.options), 0);

    auto rows = read_playback_csv((bench.cell_dir / "playback.csv").string());
    ASSERT_EQ(rows.size(), 4u);
    for (const auto& row : rows) {
        ASSERT_TRUE(row.measured()) << row.model << " " << row.load << ": " << row.reason;
        bool caught = row.model == "inv_1_a_fall" && row.load == "c10f_drive10k";
        EXPECT_EQ(row.status, caught ? "miss" : "pass") << row.model << " " << row.load;
        if (row.load == "c10f_drive10k" && row.model == "inv_1_a_rise") {
            EXPECT_GT(*row.netlist_delay_ps, 20.0);  // the drive resistance is in the delay
        }
    }
}

// Without a transition table the time step is unknown, so the model misses and nothing is run
TEST(PlaybackRuns, ModelWithoutTransitionTableMisses) {
    Bench bench = make_bench(kGoodPoints);
    json nldm = json::parse(read_text(bench.options.nldm));
    nldm["arcs"] = json::array();
    bench.options.nldm = (bench.folder / "nldm.json").string();
    write_if_changed(bench.options.nldm, nldm.dump());
    ASSERT_EQ(run_playback(bench.options), 0);

    auto rows = read_playback_csv((bench.cell_dir / "playback.csv").string());
    ASSERT_EQ(rows.size(), 8u);
    for (const auto& row : rows) {
        EXPECT_EQ(row.status, "miss");
        EXPECT_FALSE(row.measured());
        EXPECT_TRUE(contains(row.reason, "transition table of A->Y")) << row.reason;
    }
    EXPECT_TRUE(read_model_file((bench.cell_dir / "csm.sp").string()).subcircuits.empty());
}

TEST(PlaybackRuns, CsmJsonOfAnotherCornerFails) {
    Bench bench = make_bench(kGoodPoints);
    bench.options.corner = "ss";
    EXPECT_THROW(run_playback(bench.options), InputError);
    bench.options.corner = "tt";
    json csm = json::parse(read_text(bench.options.csm));
    csm["corner"] = "ff";
    write_if_changed(bench.options.csm, csm.dump());
    expect_input_error([&] { run_playback(bench.options); }, bench.options.csm, "corner ff");
}

// THREE-STATE PLAYBACK IN NGSPICE

// The enabled output starts at the other rail on both sides (.ic), so the cell behind the model
// ports gives the netlist's figures
TEST(ThreeStatePlayback, EnabledPassThroughMatchesTheNetlist) {
    EbufnBench bench = make_ebufn_bench(kOneShape);
    bench.use("ebufn_2_enable", "csm_fitted.sp", {{"DELAY", "1p"}});
    auto rows = bench.play();
    ASSERT_EQ(rows.size(), 1u);
    ASSERT_TRUE(rows[0].measured()) << rows[0].reason;
    EXPECT_EQ(rows[0].status, "pass") << rows[0].reason;
    EXPECT_EQ(rows[0].timing_type, TimingType::three_state_enable);
    EXPECT_NEAR(*rows[0].model_delay_ps, *rows[0].netlist_delay_ps, 0.1);
    EXPECT_NEAR(*rows[0].model_slew_ps, *rows[0].netlist_slew_ps, 0.1);
    EXPECT_GT(*rows[0].netlist_delay_ps, 10.0);
}

// The delay line moves the model's release by exactly its delay. With the netlist's release R from a
// first run, a delay just past max(5% of R, 2 ps) misses and one just inside passes.
TEST(ThreeStatePlayback, ReleaseJustPastTheBoundMissesAndJustInsidePasses) {
    EbufnBench bench = make_ebufn_bench(kOneShape);
    bench.use("ebufn_2_disable", "csm_fitted.sp", {{"DELAY", "10p"}});
    auto rows = bench.play();
    ASSERT_EQ(rows.size(), 1u);
    ASSERT_TRUE(rows[0].measured()) << rows[0].reason;
    EXPECT_EQ(rows[0].load, kHeldLoad);
    double release = *rows[0].netlist_delay_ps;
    EXPECT_GT(release, 5.0);
    EXPECT_NEAR(*rows[0].model_delay_ps - release, 10.0, 0.05);
    EXPECT_EQ(rows[0].status, "miss");

    double bound = bound_of(release, kBoundPct, kBoundFloorPs);
    bench.use("ebufn_2_disable", "csm_fitted.sp", {{"DELAY", spice_number((bound + 0.1) * 1e-12)}});
    rows = bench.play();
    ASSERT_TRUE(rows[0].measured()) << rows[0].reason;
    EXPECT_DOUBLE_EQ(*rows[0].netlist_delay_ps, release);
    EXPECT_EQ(rows[0].status, "miss") << *rows[0].model_delay_ps << " against " << release << " bound " << bound;
    EXPECT_TRUE(contains(rows[0].reason, "release +")) << rows[0].reason;
    EXPECT_TRUE(read_model_file((bench.bench.cell_dir / "csm.sp").string()).subcircuits.empty());

    bench.use("ebufn_2_disable", "csm_fitted.sp", {{"DELAY", spice_number((bound - 0.1) * 1e-12)}});
    rows = bench.play();
    EXPECT_EQ(rows[0].status, "pass") << rows[0].reason;
    EXPECT_EQ(read_model_file((bench.bench.cell_dir / "csm.sp").string()).subcircuits.size(), 1u);
}

TEST(ThreeStatePlayback, CurrentThatStaysAtThirtyPercentMisses) {
    EbufnBench bench = make_ebufn_bench(kOneShape);
    bench.use("ebufn_2_disable", "release_rc.sp", {{"FLOOR", "0.3"}});
    auto rows = bench.play();
    ASSERT_EQ(rows.size(), 1u);
    EXPECT_EQ(rows[0].status, "no_crossing");
    EXPECT_TRUE(rows[0].netlist_delay_ps.has_value());
    EXPECT_FALSE(rows[0].model_delay_ps.has_value());
    EXPECT_TRUE(contains(rows[0].reason, "model: output current never falls to 10% of its value before the edge (30.0% of it"))
        << rows[0].reason;
}

// STAGES

namespace {

CsmModel stage_model(const std::string& name, const std::string& timing_type, const std::string& output_edge,
                     const std::string& status = "fitted") {
    CsmModel model;
    model.name = name;
    model.related_pin = "A";
    model.pin = "Y";
    model.timing_type = timing_type_of(timing_type, "test timing_type");
    model.output_edge = rise_fall_of(output_edge, "test output_edge");
    model.input_edge = opposite(model.output_edge);
    model.model_class = "chain/2+";
    model.status = status;
    model.reason = status == "fitted" ? "" : "the fit is not built";
    return model;
}

PointOutcome measured_outcome(double delay_ps, double slew_ps) {
    PointOutcome outcome;
    outcome.measured = true;
    outcome.delay_ps = delay_ps;
    outcome.slew_ps = slew_ps;
    return outcome;
}

// Two fitted models and one not built, at the two shapes and two loads of kGoodPoints, with every
// point of the fitted ones at 100 ps delay and 80 ps slew on both sides
struct JudgedRun {
    PlaybackRun run;
    SideRecord netlist_side, model_side;
};

JudgedRun judged_run() {
    JudgedRun result;
    PlaybackRun& run = result.run;
    run.cell.cell = "test_inv";
    run.corner.name = "tt";
    run.playback = read_playback_text(kGoodPoints, "points.toml");
    run.cell.models = {stage_model("inv_a_fall", "combinational", "fall"), stage_model("inv_a_rise", "combinational", "rise"),
                       stage_model("inv_a_none", "combinational", "rise", "not_built")};
    run.fitted_count = 2;
    for (size_t m = 0; m < 2; ++m)
        for (size_t s = 0; s < 2; ++s)
            for (size_t l = 0; l < 2; ++l) {
                result.netlist_side.outcomes[{m, s, l}] = measured_outcome(100, 80);
                result.model_side.outcomes[{m, s, l}] = measured_outcome(100, 80);
            }
    return result;
}

DeckResult ran_deck(const std::vector<std::string>& lines) {
    DeckResult result;
    result.ran = true;
    result.lines = lines;
    return result;
}

// The inputs of a bench, read and with its folders prepared
PlaybackRun bench_run(const Bench& bench) {
    PlaybackRun run = read_playback_inputs(bench.options);
    prepare_playback_folders(run, bench.options.work);
    return run;
}

}  // namespace

TEST(PlaybackRate, PicosecondsAtTheCsvResolutionAndTheRateLine) {
    EXPECT_DOUBLE_EQ(rounded_ps(1.234567e-11), 12.3457);
    EXPECT_DOUBLE_EQ(rounded_ps(1.234549e-11), 12.3455);
    EXPECT_DOUBLE_EQ(rounded_ps(-2.5e-11), -25.0);
    SideRecord record;
    record.points = 50;
    record.seconds = 2.0;
    record.decks = 10;
    record.cached = 3;
    EXPECT_EQ(rate_text(record), "50 points in 2.0 s (25.00 points/s), 3 of 10 decks from cache");
    record.points = 0;
    EXPECT_EQ(rate_text(record), "0 points in 2.0 s, 3 of 10 decks from cache");
}

TEST(DeckValues, DeckThatDidNotRunFailsEveryPoint) {
    DeckResult result = ran_deck({"@point 0 2.5e-11 3.1e-11 0.01", "@point 1 2.6e-11 3.O-11 0.01"});
    PointValues values = deck_values(result, 3);
    ASSERT_EQ(values.values.size(), 1u);
    EXPECT_DOUBLE_EQ(values.values.at(0)[0], 2.5e-11);
    EXPECT_TRUE(contains(values.failed.at(1), "unreadable")) << values.failed.at(1);
    EXPECT_EQ(values.failed.at(2), "no result line");

    result.ran = false;
    result.message = "ngspice exited with status 1";
    values = deck_values(result, 3);
    EXPECT_TRUE(values.values.empty());
    ASSERT_EQ(values.failed.size(), 3u);
    for (const auto& [id, why] : values.failed) EXPECT_EQ(why, result.message) << id;
}

// The output must end within 10% of VDD (0.18 V at 1.8 V) of the rail it moves to
TEST(PointOutcome, SettledJustInsideTenPercentOfVddAndNotJustPast) {
    for (const std::string edge : {"rise", "fall"}) {
        CsmModel model = stage_model("m", "combinational", edge);
        double rail = edge == "rise" ? 1.8 : 0.0;
        double inside = edge == "rise" ? rail - 0.179 : rail + 0.179;
        double past = edge == "rise" ? rail - 0.181 : rail + 0.181;
        DeckResult result = ran_deck({"@point 0 2.5e-11 3.1e-11 " + spice_number(inside), "@point 1 2.5e-11 3.1e-11 " + spice_number(past)});
        PointValues values = deck_values(result, 2);
        PointOutcome settled = point_outcome(model, result, values, 0, 1.8);
        EXPECT_TRUE(settled.measured) << edge << ": " << settled.reason;
        EXPECT_DOUBLE_EQ(settled.delay_ps, 25.0);
        EXPECT_DOUBLE_EQ(settled.slew_ps, 31.0);
        PointOutcome unsettled = point_outcome(model, result, values, 1, 1.8);
        EXPECT_FALSE(unsettled.measured) << edge;
        EXPECT_EQ(unsettled.status, "not_settled");
        EXPECT_TRUE(contains(unsettled.reason, "at the stop time")) << unsettled.reason;
    }
}

TEST(PointOutcome, MissingOrGarbledPointHasNoCrossing) {
    CsmModel model = stage_model("m", "combinational", "fall");
    DeckResult result = ran_deck({"@point 0 2.5e-11 garbled 0.01"});
    PointValues values = deck_values(result, 2);
    PointOutcome garbled = point_outcome(model, result, values, 0, 1.8);
    EXPECT_EQ(garbled.status, "no_crossing");
    EXPECT_TRUE(contains(garbled.reason, "no crossing (unreadable measure 'garbled'")) << garbled.reason;
    EXPECT_EQ(point_outcome(model, result, values, 1, 1.8).reason, "no crossing (no result line)");
    EXPECT_EQ(point_outcome(model, result, PointValues{}, 0, 1.8).reason, "no crossing (no result)");
}

TEST(PointOutcome, ReleaseIsMeasuredAndADeckThatDidNotRunHasNoCrossing) {
    CsmModel model = stage_model("m", "three_state_disable", "rise");
    DeckResult result = ran_deck({"@point 0 0.0999 1.07e-4", "@point 1 3.2e-11"});
    PointOutcome released = point_outcome(model, result, deck_values(result, 1), 0, 1.8);
    ASSERT_TRUE(released.measured) << released.reason;
    EXPECT_DOUBLE_EQ(released.delay_ps, 32.0);
    EXPECT_DOUBLE_EQ(released.slew_ps, 0.0);

    result.lines = {"@point 0 0.3 1.07e-4", "@point 1"};
    PointOutcome held = point_outcome(model, result, deck_values(result, 1), 0, 1.8);
    EXPECT_FALSE(held.measured);
    EXPECT_EQ(held.status, "no_crossing");

    result.ran = false;
    result.message = "ngspice timed out";
    result.lines = {"@point 0 0.0999 1.07e-4", "@point 1 3.2e-11"};
    PointOutcome lost = point_outcome(model, result, deck_values(result, 1), 0, 1.8);
    EXPECT_FALSE(lost.measured);
    EXPECT_EQ(lost.status, "no_crossing");
    EXPECT_EQ(lost.reason, "no crossing (ngspice timed out)");
}

TEST(ModelPoints, UnplayableModelMissesAtEveryPointWithItsReason) {
    JudgedRun judged = judged_run();
    judged.run.unplayable[1] = "nldm.json has no rise_transition table of A->Y, so the time step is unknown";
    auto points = model_points(judged.run, 1, SideRecord{}, SideRecord{});
    ASSERT_EQ(points.size(), 4u);
    for (const auto& point : points) {
        EXPECT_EQ(point.status, "miss");
        EXPECT_EQ(point.reason, judged.run.unplayable[1]);
        EXPECT_FALSE(point.netlist_delay_ps.has_value());
    }
    EXPECT_EQ(points[1].shape, "exp_80p");
    EXPECT_EQ(points[1].load, "pi_1k");
    EXPECT_EQ(points[2].shape, "fast_slow");
}

// A failed netlist point is reported before a failed model point; a missing outcome throws
TEST(ModelPoints, NetlistFailureComesFirstAndAMissingOutcomeFails) {
    JudgedRun judged = judged_run();
    PointOutcome unsettled;
    unsettled.status = "not_settled";
    unsettled.reason = "netlist: not settled";
    PointOutcome lost;
    lost.status = "no_crossing";
    lost.reason = "model: no crossing";
    judged.netlist_side.outcomes[{0, 0, 0}] = unsettled;
    judged.model_side.outcomes[{0, 0, 0}] = lost;
    judged.model_side.outcomes[{0, 0, 1}] = lost;
    judged.model_side.outcomes[{0, 1, 0}] = measured_outcome(105.01, 80);
    auto points = model_points(judged.run, 0, judged.netlist_side, judged.model_side);
    ASSERT_EQ(points.size(), 4u);
    EXPECT_EQ(points[0].status, "not_settled");
    EXPECT_FALSE(points[0].netlist_delay_ps.has_value());
    EXPECT_EQ(points[1].status, "no_crossing");
    EXPECT_EQ(points[1].reason, "model: no crossing");
    EXPECT_DOUBLE_EQ(*points[1].netlist_delay_ps, 100);
    EXPECT_EQ(points[2].status, "miss");
    EXPECT_EQ(points[3].status, "pass");

    judged.model_side.outcomes.erase({0, 1, 1});
    EXPECT_THROW(model_points(judged.run, 0, judged.netlist_side, judged.model_side), std::out_of_range);
}

// A wider bound of the class reaches a combinational model but not a disable one, which has one
// held point a shape and no slew
TEST(ModelPoints, DisableModelKeepsFivePercentAndHoldsItsOutput) {
    JudgedRun judged = judged_run();
    judged.run.playback = read_playback_text(kGoodPoints + "[[playback.wider]]\nclass = \"chain/2+\"\npct = 10.0\nreason = \"coupling\"\n",
                                             "points.toml");
    judged.run.cell.models[1] = stage_model("inv_a_release", "three_state_disable", "rise");
    judged.model_side.outcomes[{1, 0, 0}] = measured_outcome(105.01, 0);
    judged.model_side.outcomes[{1, 1, 0}] = measured_outcome(104.99, 0);
    auto held = model_points(judged.run, 1, judged.netlist_side, judged.model_side);
    ASSERT_EQ(held.size(), 2u);
    EXPECT_EQ(held[0].load, kHeldLoad);
    EXPECT_DOUBLE_EQ(held[0].bound_pct, 5.0);
    EXPECT_FALSE(held[0].model_slew_ps.has_value());
    EXPECT_EQ(held[0].status, "miss");
    EXPECT_EQ(held[1].status, "pass");

    judged.model_side.outcomes[{0, 0, 0}] = measured_outcome(109.99, 80);
    auto wide = model_points(judged.run, 0, judged.netlist_side, judged.model_side);
    EXPECT_DOUBLE_EQ(wide[0].bound_pct, 10.0);
    EXPECT_EQ(wide[0].status, "pass");
}

TEST(JudgePlayback, WorstPointOfAMissedModelInBothOrders) {
    for (bool first_worse : {true, false}) {
        JudgedRun judged = judged_run();
        judged.model_side.outcomes[{1, 0, 0}] = measured_outcome(first_worse ? 110 : 107, 80);
        judged.model_side.outcomes[{1, 1, 1}] = measured_outcome(first_worse ? 107 : 110, 80);
        PlaybackJudgement judgement = judge_playback(judged.run, judged.netlist_side, judged.model_side);
        EXPECT_EQ(judgement.rows.size(), 8u);
        EXPECT_EQ(judgement.written, std::set<std::string>{"inv_a_fall"});
        ASSERT_EQ(judgement.misses.size(), 1u);
        EXPECT_EQ(judgement.misses[0].first, 1u);
        const PlaybackPoint& worst = judgement.misses[0].second;
        EXPECT_EQ(worst.shape, first_worse ? "exp_80p" : "fast_slow") << first_worse;
        EXPECT_EQ(worst.load, first_worse ? "c10f" : "pi_1k") << first_worse;
        EXPECT_DOUBLE_EQ(*worst.model_delay_ps, 110);
    }
}

TEST(WritePlayback, CsvHoldsEveryRowAndCsmSpThePassingModels) {
    JudgedRun judged = judged_run();
    judged.run.cell_dir = test_folder();
    judged.run.fitted = read_model_file_text("* models of test_inv\n.subckt inv_a_fall in out vpwr vgnd\nR1 in out 1k\n.ends\n"
                                             ".subckt inv_a_rise in out vpwr vgnd\nR1 in out 2k\n.ends\n",
                                             "csm_fitted.sp");
    judged.model_side.outcomes[{1, 1, 0}] = measured_outcome(93, 80);
    PlaybackJudgement judgement = judge_playback(judged.run, judged.netlist_side, judged.model_side);
    write_playback(judged.run, judgement);

    auto rows = read_playback_csv((judged.run.cell_dir / "playback.csv").string());
    ASSERT_EQ(rows.size(), 8u);
    EXPECT_EQ(rows[6].status, "miss");
    ModelFile written = read_model_file((judged.run.cell_dir / "csm.sp").string());
    ASSERT_EQ(written.subcircuits.size(), 1u);
    EXPECT_EQ(written.subcircuits[0].name, "inv_a_fall");

    std::ostringstream out;
    print_playback_summary(judged.run, judgement, judged.netlist_side, judged.model_side, out);
    EXPECT_TRUE(contains(out.str(), "test_inv at tt: 1 of 2 fitted models written to csm.sp, 1 missed\n")) << out.str();
    EXPECT_TRUE(contains(out.str(), "  missed: csm:test_inv/A->Y/always/fall (inv_a_rise), worst at fast_slow/c10f: delay -7.00%"))
        << out.str();
}

// Inputs that do not belong together fail with the file that is out of step
TEST(PlaybackInputs, OtherVddCellOrMissingModelFails) {
    Bench bench = make_bench(kGoodPoints);
    PlaybackRun run = read_playback_inputs(bench.options);
    EXPECT_EQ(run.cell.cell, "sky130_fd_sc_hd__inv_1");
    EXPECT_EQ(run.fitted.subcircuits.size(), 2u);
    EXPECT_TRUE(fs::path(run.setup.netlist).is_absolute());
    EXPECT_EQ(run.setup.corner.name, "tt");
    std::string csm_text = read_text(bench.options.csm);
    std::string fitted_path = (bench.cell_dir / "csm_fitted.sp").string();
    std::string fitted_text = read_text(fitted_path);

    json csm = json::parse(csm_text);
    csm["vdd"] = 1.7;
    write_if_changed(bench.options.csm, csm.dump());
    expect_input_error([&] { read_playback_inputs(bench.options); }, bench.options.csm, "vdd 1.7 V differs");
    csm = json::parse(csm_text);
    csm["netlist"] = (bench.folder / "absent.spice").string();
    write_if_changed(bench.options.csm, csm.dump());
    expect_input_error([&] { read_playback_inputs(bench.options); }, bench.options.csm, "absent.spice is missing");
    write_if_changed(bench.options.csm, csm_text);

    write_if_changed(fitted_path, replaced(fitted_text, ".subckt inv_1_a_fall", ".subckt inv_1_a_slow"));
    expect_input_error([&] { read_playback_inputs(bench.options); }, fitted_path, "no subcircuit inv_1_a_fall");
    write_if_changed(fitted_path, fitted_text);

    json nldm = json::parse(read_text(bench.options.nldm));
    bench.options.nldm = (bench.folder / "nldm.json").string();
    nldm["cell"] = "sky130_fd_sc_hd__inv_2";
    write_if_changed(bench.options.nldm, nldm.dump());
    expect_input_error([&] { read_playback_inputs(bench.options); }, bench.options.nldm, "not the NLDM file");
    write_if_changed(bench.options.nldm, nldm.dump().substr(0, 100));
    expect_input_error([&] { read_playback_inputs(bench.options); }, bench.options.nldm);
}

TEST(PlaybackInputs, FoldersPreparedAndKeptFailuresCleared) {
    Bench bench = make_bench(kGoodPoints);
    fs::path kept = bench.cell_dir / "playback_failed" / "model_old_a2";
    write_if_changed((kept / "deck.sp").string(), "* old run\n");
    PlaybackRun run = bench_run(bench);
    EXPECT_FALSE(fs::exists(bench.cell_dir / "playback_failed"));
    EXPECT_TRUE(fs::exists(run.setup.model_file));
    EXPECT_EQ(run.run_dir, fs::absolute(bench.options.work) / "runs" / "tt" / "sky130_fd_sc_hd__inv_1" / "playback");
}

TEST(PlanPlayback, OneJobAShapeAndLoadOfEachFittedModel) {
    Bench bench = make_bench(kGoodPoints);
    json csm = json::parse(read_text(bench.options.csm));
    csm["models"][0]["status"] = "not_built";
    csm["models"][0]["reason"] = "the fit is not built";
    write_if_changed(bench.options.csm, csm.dump());
    PlaybackRun run = bench_run(bench);
    plan_playback(run);
    EXPECT_EQ(run.fitted_count, 1u);
    EXPECT_TRUE(run.unplayable.empty());
    ASSERT_EQ(run.jobs.size(), 4u);
    for (size_t k = 0; k < run.jobs.size(); ++k) {
        EXPECT_EQ(run.jobs[k].model, 1u);
        EXPECT_EQ(run.jobs[k].shape, k / 2);
        EXPECT_EQ(run.jobs[k].load, k % 2);
        EXPECT_GT(run.jobs[k].transition_ns, 0.0);
        EXPECT_NEAR(run.jobs[k].stop_ns, playback_stop_ns(run.playback.shapes[k / 2], run.jobs[k].transition_ns), 1e-12);
    }
    ModelFile own = read_model_file(run.model_paths.at(1));
    ASSERT_EQ(own.subcircuits.size(), 1u);
    EXPECT_EQ(own.subcircuits[0].name, "inv_1_a_fall");

    std::ostringstream out;
    print_playback_plan(run, 3, out);
    EXPECT_EQ(out.str(), "sky130_fd_sc_hd__inv_1 at tt: playing back 1 of 2 models at 4 points each, a disable model at 2 "
                         "with its output held, 3 ngspice runs at a time\n");
}

TEST(PlanPlayback, ModelWithoutTransitionTableIsUnplayable) {
    Bench bench = make_bench(kGoodPoints);
    json nldm = json::parse(read_text(bench.options.nldm));
    nldm["arcs"] = json::array();
    bench.options.nldm = (bench.folder / "nldm.json").string();
    write_if_changed(bench.options.nldm, nldm.dump());
    PlaybackRun run = bench_run(bench);
    plan_playback(run);
    EXPECT_EQ(run.fitted_count, 2u);
    EXPECT_TRUE(run.jobs.empty());
    ASSERT_EQ(run.unplayable.size(), 2u);
    EXPECT_EQ(run.unplayable.at(0), "nldm.json has no fall_transition table of A->Y, so the time step is unknown");
    EXPECT_FALSE(fs::exists(run.run_dir / "models"));
}

TEST(PlanPlayback, DisableModelHasOneHeldJobAShape) {
    EbufnBench bench = make_ebufn_bench(kGoodPoints);
    bench.use("ebufn_2_disable", "csm_fitted.sp", {{"DELAY", "10p"}});
    PlaybackRun run = bench_run(bench.bench);
    plan_playback(run);
    ASSERT_EQ(run.jobs.size(), 2u);
    for (size_t s = 0; s < 2; ++s) {
        EXPECT_EQ(run.jobs[s].shape, s);
        EXPECT_EQ(run.jobs[s].load, 0u);
    }
}

TEST(AttemptDecks, OneDeckAModelAndShapeNamedBySideAndAttempt) {
    Bench bench = make_bench(kGoodPoints);
    PlaybackRun run = bench_run(bench);
    plan_playback(run);
    AttemptDecks batch = attempt_decks(run, run.jobs, Side::model, 1);
    ASSERT_EQ(batch.decks.size(), 4u);
    EXPECT_EQ(batch.decks[0].name, "model_inv_1_a_rise_exp_80p_a1");
    EXPECT_EQ(batch.decks[3].name, "model_inv_1_a_fall_fast_slow_a1");
    for (size_t d = 0; d < 4; ++d) {
        ASSERT_EQ(batch.owners[d].size(), 2u);
        EXPECT_EQ(batch.decks[d].includes, std::vector<std::string>{run.model_paths.at(batch.owners[d][0].model)});
    }

    std::vector<PlaybackJob> retry = {run.jobs[7]};
    batch = attempt_decks(run, retry, Side::netlist, 2);
    ASSERT_EQ(batch.decks.size(), 1u);
    EXPECT_EQ(batch.decks[0].name, "netlist_inv_1_a_fall_fast_slow_a2");
    EXPECT_EQ(batch.decks[0].includes, (std::vector<std::string>{run.setup.model_file, run.setup.netlist}));

    retry[0].model = 5;
    EXPECT_THROW(attempt_decks(run, retry, Side::model, 0), std::out_of_range);
}
