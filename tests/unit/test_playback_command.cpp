#include <gtest/gtest.h>

#include <cmath>
#include <sstream>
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
    EXPECT_EQ(rows[0].timing_type, kThreeStateEnable);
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
