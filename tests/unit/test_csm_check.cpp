#include <gtest/gtest.h>

#include <algorithm>
#include <sstream>
#include <string>
#include <vector>

#include "csm/csm_check.h"
#include "csm/playback.h"
#include "csm/playback_config.h"
#include "playback_fixtures.h"

using namespace stackarc;
using namespace stackarc::csm;
using namespace playback_fixtures;
using nlohmann::json;
namespace fs = std::filesystem;

// CHECK-CSM

namespace {

struct Outcome {
    int status;
    std::string report;
};

class CheckCsm : public ::testing::Test {
protected:
    void SetUp() override {
        folder_ = test_folder();
        cell_dir_ = folder_ / "cells" / "tt" / "test_nand2";
        fs::create_directories(cell_dir_);
        options_.config = kConfig;
        options_.pending = (folder_ / "pending").string();
        options_.csm = {(cell_dir_ / "csm.json").string()};
        points_ = read_playback_config(kConfig);

        auto model = [](const std::string& name, const std::string& related, const std::string& other,
                        const std::string& edge, const std::string& model_class, const std::string& status) {
            return json{{"name", name},
                        {"related_pin", related},
                        {"pin", "Y"},
                        {"timing_type", "combinational"},
                        {"state", 0},
                        {"side", {{other, 1}}},
                        {"when", other},
                        {"input_edge", edge},
                        {"output_edge", edge == "rise" ? "fall" : "rise"},
                        {"class", model_class},
                        {"status", status},
                        {"reason", status == "fitted" ? "" : "the fit is not built"}};
        };
        csm_ = {{"cell", "test_nand2"},
                {"corner", "tt"},
                {"vdd", 1.8},
                {"netlist", "test_nand2.spice"},
                {"ports", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}},
                {"power", "VPWR"},
                {"ground", "VGND"},
                {"nwell", "VPB"},
                {"pwell", "VNB"},
                {"models",
                 {model("nand2_a_rise", "A", "B", "rise", "single/1", "fitted"),
                  model("nand2_b_rise", "B", "A", "rise", "chain/2+", "fitted"),
                  model("nand2_a_fall", "A", "B", "fall", "single/1", "not_built")}}};
        for (const char* name : {"nand2_a_rise", "nand2_b_rise"}) {
            const json& entry = name == std::string("nand2_a_rise") ? csm_["models"][0] : csm_["models"][1];
            for (const auto& shape : points_.shapes)
                for (const auto& load : points_.loads) {
                    PlaybackPoint point;
                    point.model = name;
                    point.key = "csm:test_nand2/" + entry["related_pin"].get<std::string>() + "->Y/" +
                                entry["when"].get<std::string>() + "/rise";
                    point.model_class = entry["class"];
                    point.shape = shape.name;
                    point.load = load.name;
                    point.netlist_delay_ps = 100;
                    point.model_delay_ps = 101;
                    point.netlist_slew_ps = 80;
                    point.model_slew_ps = 81;
                    judge(point);
                    rows_.push_back(point);
                }
        }
        written_ = {"nand2_a_rise", "nand2_b_rise"};
        pending_ = "csm:*   an arc left out is named here\ncsm:test_nand2/A->Y/B/fall   the fit is not built\n";
    }

    PlaybackPoint& row(const std::string& model, const std::string& shape, const std::string& load) {
        for (auto& point : rows_)
            if (point.model == model && point.shape == shape && point.load == load) return point;
        throw std::runtime_error("no such row");
    }

    void set_row(PlaybackPoint& point, double model_delay) {
        point.model_delay_ps = model_delay;
        judge(point);
    }

    void write_files() {
        write_if_changed((cell_dir_ / "csm.json").string(), csm_.dump(1));
        write_if_changed((cell_dir_ / "playback.csv").string(), playback_csv(rows_));
        std::string models = "* stackarc models of test_nand2\n";
        for (const auto& name : written_) models += "\n* " + name + "\n.subckt " + name + " in out vpwr vgnd\nR1 in out 1k\n.ends\n";
        write_if_changed((cell_dir_ / "csm.sp").string(), models);
        write_if_changed((cell_dir_ / "csm_fitted.sp").string(), fitted_.empty() ? models : fitted_);
        write_if_changed(options_.pending, pending_);
    }

    Outcome run() {
        write_files();
        std::ostringstream report;
        int status = check_csm(options_, report);
        return {status, report.str()};
    }

    fs::path folder_, cell_dir_;
    CheckCsmOptions options_;
    PlaybackConfig points_;
    json csm_;
    std::vector<PlaybackPoint> rows_;
    std::vector<std::string> written_;
    std::string fitted_;  // csm_fitted.sp when it differs from csm.sp
    std::string pending_;
};

}  // namespace

TEST_F(CheckCsm, EveryModelWrittenOrPendingPasses) {
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 0) << outcome.report;
    EXPECT_TRUE(contains(outcome.report, "check-csm: 1 cells, 3 models: 2 written, 1 pending, 0 missing; "
                                         "0 written points"))
        << outcome.report;
}

TEST_F(CheckCsm, OmittedModelNamedOnPendingListPasses) {
    written_ = {"nand2_a_rise"};
    set_row(row("nand2_b_rise", "slow_fast", "c2f"), 108);
    pending_ += "csm:test_nand2/B->Y/A/rise   delay misses by 8% at slow_fast, 2 fF\n";
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 0) << outcome.report;
    EXPECT_TRUE(contains(outcome.report, "1 written, 2 pending, 0 missing")) << outcome.report;
}

TEST_F(CheckCsm, OmittedModelNotNamedFails) {
    written_ = {"nand2_a_rise"};
    set_row(row("nand2_b_rise", "slow_fast", "c2f"), 108);
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "missing model: csm:test_nand2/B->Y/A/rise is not in csm.sp and has no pending row "
                                         "(missed at slow_fast/c2f: delay +8.00% (+8.00 ps)"))
        << outcome.report;
}

// Every model of the cell is fitted wherever the check runs, so a status outside the three fails
TEST_F(CheckCsm, UnknownModelStatusFails) {
    csm_["models"][1]["status"] = "outside_ci_list";
    write_files();
    std::ostringstream report;
    expect_input_error([&] { check_csm(options_, report); }, "csm.json", "status 'outside_ci_list' is not fitted, not_built or failed");
}

TEST_F(CheckCsm, NotBuiltModelWithoutPendingRowFails) {
    pending_ = "csm:*   an arc left out is named here\n";
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "missing model: csm:test_nand2/A->Y/B/fall is not in csm.sp and has no pending row "
                                         "(not built: the fit is not built)"))
        << outcome.report;
}

TEST_F(CheckCsm, WildcardRowExcusesNothing) {
    written_ = {"nand2_a_rise"};
    pending_ += "csm:test_nand2/*   every model of the cell\ncsm:test_nand2/B->Y/*   every model of the pair\n";
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "missing model: csm:test_nand2/B->Y/A/rise")) << outcome.report;
}

TEST_F(CheckCsm, StaleRowOfWrittenModelFails) {
    pending_ += "csm:test_nand2/A->Y/B/rise   delay misses by 6%\n";
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "stale pending row: csm:test_nand2/A->Y/B/rise names a model written in csm.sp"))
        << outcome.report;
}

TEST_F(CheckCsm, RowNamingNoModelFails) {
    pending_ += "csm:test_nand2/A->Y/!B/rise   no such state\n";
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "stale pending row: csm:test_nand2/A->Y/!B/rise names no model")) << outcome.report;
}

TEST_F(CheckCsm, RowOfAnotherCellIsLeftAlone) {
    pending_ += "csm:test_inv/A->Y/always/rise   another cell\n";
    EXPECT_EQ(run().status, 0);
}

TEST_F(CheckCsm, MissingCrossingOfWrittenModelFails) {
    PlaybackPoint& point = row("nand2_a_rise", "exp_300p", "c40f");
    point.model_delay_ps.reset();
    point.model_slew_ps.reset();
    point.status = "no_crossing";
    point.reason = "model: no crossing (no result line) after 2 stop doublings";
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "written model over its bound: csm:test_nand2/A->Y/B/rise at exp_300p/c40f: no_crossing"))
        << outcome.report;
}

TEST_F(CheckCsm, WrittenPointJustInsideItsBoundPasses) {
    set_row(row("nand2_a_rise", "exp_20p", "c2f"), 104.99);
    EXPECT_EQ(run().status, 0);
}

// The status column says pass, but the numbers are over the bound: the check judges the numbers
TEST_F(CheckCsm, WrittenPointJustPastItsBoundFails) {
    PlaybackPoint& point = row("nand2_a_rise", "exp_20p", "c2f");
    point.model_delay_ps = 105.01;
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "exp_20p/c2f: delay +5.01% (+5.01 ps)")) << outcome.report;
}

TEST_F(CheckCsm, WiderBoundOfItsClassApplies) {
    std::string config = (folder_ / "wider.toml").string();
    write_if_changed(config, kGoodPoints + "[[playback.wider]]\nclass = \"chain/2+\"\npct = 10.0\nreason = \"coupling\"\n");
    options_.config = config;
    for (const char* shape : {"exp_80p", "fast_slow"})
        for (const char* load : {"c10f", "pi_1k"}) row("nand2_b_rise", shape, load).bound_pct = 10.0;
    rows_.erase(std::remove_if(rows_.begin(), rows_.end(),
                               [](const PlaybackPoint& point) {
                                   return (point.shape != "exp_80p" && point.shape != "fast_slow") ||
                                          (point.load != "c10f" && point.load != "pi_1k");
                               }),
                rows_.end());
    set_row(row("nand2_b_rise", "exp_80p", "c10f"), 110.0);
    EXPECT_EQ(run().status, 0);

    row("nand2_b_rise", "exp_80p", "c10f").model_delay_ps = 110.1;
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "bound 10% or 2 ps")) << outcome.report;
}

TEST_F(CheckCsm, WrittenModelWithoutAPointFails) {
    rows_.erase(rows_.begin());
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "written model not played back: csm:test_nand2/A->Y/B/rise has no row at exp_20p/c2f"))
        << outcome.report;
}

TEST_F(CheckCsm, FittedModelMissingFromPlaybackCsvFails) {
    written_ = {"nand2_a_rise"};
    rows_.erase(std::remove_if(rows_.begin(), rows_.end(), [](const PlaybackPoint& point) { return point.model == "nand2_b_rise"; }),
                rows_.end());
    pending_ += "csm:test_nand2/B->Y/A/rise   not played back\n";
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "fitted model not played back: csm:test_nand2/B->Y/A/rise has no row in playback.csv"))
        << outcome.report;
}

TEST_F(CheckCsm, WrittenModelThatIsNotFittedFails) {
    written_.push_back("nand2_a_fall");
    pending_ = "csm:*   an arc left out is named here\n";
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "foreign model: test_nand2 nand2_a_fall")) << outcome.report;
}

TEST_F(CheckCsm, MissingCsmJsonFails) {
    write_files();
    fs::remove(cell_dir_ / "csm.json");
    std::ostringstream report;
    expect_input_error([&] { check_csm(options_, report); }, (cell_dir_ / "csm.json").string());
}

TEST_F(CheckCsm, GarbledCsmJsonFails) {
    write_files();
    write_if_changed((cell_dir_ / "csm.json").string(), csm_.dump().substr(0, 200));
    std::ostringstream report;
    expect_input_error([&] { check_csm(options_, report); }, (cell_dir_ / "csm.json").string(), "JSON");
}

TEST_F(CheckCsm, CsmJsonWithoutStatusFails) {
    csm_["models"][1].erase("status");
    std::ostringstream report;
    write_files();
    expect_input_error([&] { check_csm(options_, report); }, (cell_dir_ / "csm.json").string(), "status");
}

TEST_F(CheckCsm, MissingPlaybackCsvFails) {
    write_files();
    fs::remove(cell_dir_ / "playback.csv");
    std::ostringstream report;
    expect_input_error([&] { check_csm(options_, report); }, (cell_dir_ / "playback.csv").string());
}

TEST_F(CheckCsm, GarbledPlaybackCsvFails) {
    write_files();
    std::string text = read_text((cell_dir_ / "playback.csv").string());
    write_if_changed((cell_dir_ / "playback.csv").string(), text.substr(0, text.size() / 2));
    std::ostringstream report;
    expect_input_error([&] { check_csm(options_, report); }, (cell_dir_ / "playback.csv").string());
}

TEST_F(CheckCsm, PlaybackCsvOfAnotherModelListFails) {
    rows_.front().model = "nand2_c_rise";
    write_files();
    std::ostringstream report;
    expect_input_error([&] { check_csm(options_, report); }, (cell_dir_ / "playback.csv").string(), "nand2_c_rise");
}

TEST_F(CheckCsm, WrittenModelThatDiffersFromThePlayedOneFails) {
    fitted_ = "* stackarc models of test_nand2\n";
    for (const auto& name : written_) fitted_ += "\n* " + name + "\n.subckt " + name + " in out vpwr vgnd\nR1 in out 2k\n.ends\n";
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "written model differs from the one played back: csm:test_nand2/A->Y/B/rise"))
        << outcome.report;
}

TEST_F(CheckCsm, MissingFittedModelFileFails) {
    write_files();
    fs::remove(cell_dir_ / "csm_fitted.sp");
    std::ostringstream report;
    expect_input_error([&] { check_csm(options_, report); }, (cell_dir_ / "csm_fitted.sp").string());
}

TEST_F(CheckCsm, MissingCsmSpFails) {
    write_files();
    fs::remove(cell_dir_ / "csm.sp");
    std::ostringstream report;
    expect_input_error([&] { check_csm(options_, report); }, (cell_dir_ / "csm.sp").string());
}

TEST_F(CheckCsm, GarbledCsmSpFails) {
    write_files();
    write_if_changed((cell_dir_ / "csm.sp").string(), ".subckt nand2_a_rise in out vpwr vgnd\nR1 in out 1k\n");
    std::ostringstream report;
    expect_input_error([&] { check_csm(options_, report); }, (cell_dir_ / "csm.sp").string(), "no .ends");
}

TEST_F(CheckCsm, MissingPendingListFails) {
    write_files();
    options_.pending = (folder_ / "absent_pending").string();
    std::ostringstream report;
    EXPECT_ANY_THROW(check_csm(options_, report));
}

// A disable model of the same cell, played back with its output held: five rows, one a shape
class CheckCsmDisable : public CheckCsm {
protected:
    void SetUp() override {
        CheckCsm::SetUp();
        csm_["models"].push_back({{"name", "nand2_b_release"},
                                  {"related_pin", "B"},
                                  {"pin", "Y"},
                                  {"timing_type", "three_state_disable"},
                                  {"state", 0},
                                  {"side", {{"A", 1}}},
                                  {"when", "A"},
                                  {"input_edge", "fall"},
                                  {"output_edge", "rise"},
                                  {"class", "chain/2+"},
                                  {"status", "fitted"},
                                  {"reason", ""}});
        for (const auto& shape : points_.shapes) {
            PlaybackPoint point;
            point.model = "nand2_b_release";
            point.key = "csm:test_nand2/B->Y/A/fall";
            point.model_class = "chain/2+";
            point.timing_type = TimingType::three_state_disable;
            point.shape = shape.name;
            point.load = kHeldLoad;
            point.netlist_delay_ps = 100;
            point.model_delay_ps = 101;
            judge(point);
            rows_.push_back(point);
        }
        written_.push_back("nand2_b_release");
    }
};

TEST_F(CheckCsmDisable, WrittenWithOneHeldPointAShapePasses) {
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 0) << outcome.report;
    EXPECT_TRUE(contains(outcome.report, "4 models: 3 written, 1 pending, 0 missing")) << outcome.report;
}

TEST_F(CheckCsmDisable, ReleaseJustPastItsBoundFails) {
    row("nand2_b_release", "exp_300p", kHeldLoad).model_delay_ps = 104.99;
    EXPECT_EQ(run().status, 0);
    row("nand2_b_release", "exp_300p", kHeldLoad).model_delay_ps = 105.01;
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "written model over its bound: csm:test_nand2/B->Y/A/fall at exp_300p/held_half_vdd: "
                                         "release +5.01% (+5.01 ps)"))
        << outcome.report;
}

// A wider bound of the model's class does not reach its disable points
TEST_F(CheckCsmDisable, WiderBoundOfItsClassDoesNotApply) {
    std::string config = (folder_ / "wider.toml").string();
    write_if_changed(config, read_text(kConfig) + "\n[[playback.wider]]\nclass = \"chain/2+\"\npct = 10.0\nreason = \"coupling\"\n");
    options_.config = config;
    for (auto& point : rows_)
        if (point.model == "nand2_b_rise") point.bound_pct = 10.0;
    row("nand2_b_release", "exp_20p", kHeldLoad).model_delay_ps = 107;
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "exp_20p/held_half_vdd: release +7.00% (+7.00 ps), bound 5% or 2 ps")) << outcome.report;
}

TEST_F(CheckCsmDisable, MissingHeldPointFails) {
    rows_.pop_back();
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "written model not played back: csm:test_nand2/B->Y/A/fall has no row at slow_fast/held_half_vdd"))
        << outcome.report;
}

TEST_F(CheckCsmDisable, RowOfAnotherTimingTypeFails) {
    rows_.back().timing_type = TimingType::three_state_enable;
    rows_.back().load = "c2f";
    rows_.back().netlist_slew_ps = 80;
    rows_.back().model_slew_ps = 80;
    write_files();
    std::ostringstream report;
    expect_input_error([&] { check_csm(options_, report); }, (cell_dir_ / "playback.csv").string(), "timing type");
}

// STAGES

namespace {

class ReadCellFiles : public CheckCsm {};

CsmModel nand_model(const std::string& name, const std::string& related, TimingType timing_type = TimingType::combinational) {
    CsmModel model;
    model.name = name;
    model.related_pin = related;
    model.pin = "Y";
    model.timing_type = timing_type;
    model.input_edge = RiseFall::rise;
    model.output_edge = RiseFall::fall;
    model.model_class = "chain/2+";
    model.status = "fitted";
    return model;
}

PlaybackPoint nand_row(const CsmModel& model, const std::string& shape, const std::string& load, double model_delay,
                       double model_slew = 80) {
    PlaybackPoint point;
    point.model = model.name;
    point.key = model.pending_key("test_nand2");
    point.model_class = model.model_class;
    point.timing_type = model.timing_type;
    point.shape = shape;
    point.load = load;
    point.netlist_delay_ps = 100;
    point.model_delay_ps = model_delay;
    if (!model.releases()) {
        point.netlist_slew_ps = 80;
        point.model_slew_ps = model_slew;
    }
    judge(point);
    return point;
}

std::vector<const PlaybackPoint*> pointers(const std::vector<PlaybackPoint>& rows) {
    std::vector<const PlaybackPoint*> result;
    for (const auto& row : rows) result.push_back(&row);
    return result;
}

}  // namespace

TEST_F(ReadCellFiles, SecondRowAtAPointFails) {
    rows_.push_back(rows_.front());
    write_files();
    CellFiles files;
    expect_input_error([&] { files = read_cell_files(options_.csm[0]); }, (cell_dir_ / "playback.csv").string(),
                       "model nand2_a_rise has two rows at exp_20p/c2f");
    rows_.pop_back();
    write_files();
    files = read_cell_files(options_.csm[0]);
    EXPECT_EQ(files.rows.size(), 50u);
    EXPECT_EQ(files.written.subcircuits.size(), 2u);
    EXPECT_EQ(files.cell.models.size(), 3u);
}

TEST_F(ReadCellFiles, SecondCsmJsonOfACellFails) {
    write_files();
    fs::path copy = folder_ / "cells" / "ff" / "test_nand2";
    fs::create_directories(copy.parent_path());
    fs::copy(cell_dir_, copy);
    std::vector<std::string> paths = {options_.csm[0], (copy / "csm.json").string()};
    expect_input_error([&] { read_all_cell_files(paths); }, paths[1], "cell test_nand2 has a second csm.json");
    EXPECT_EQ(read_all_cell_files({options_.csm[0]}).size(), 1u);
}

TEST(CheckWrittenPoints, PointJustPastItsBoundOrWithoutARowFails) {
    PlaybackConfig playback = read_playback_text(kGoodPoints, "points.toml");
    CsmModel model = nand_model("nand2_b_rise", "B");
    std::string key = model.pending_key("test_nand2");
    std::vector<PlaybackPoint> rows = {nand_row(model, "exp_80p", "c10f", 104.99), nand_row(model, "exp_80p", "pi_1k", 105.01),
                                       nand_row(model, "fast_slow", "c10f", 100, 84.01), nand_row(model, "fast_slow", "pi_1k", 95.01)};
    std::ostringstream report;
    CheckTally tally;
    check_written_points(model, key, pointers(rows), playback, report, tally);
    EXPECT_EQ(tally.failing_points, 2) << report.str();
    EXPECT_EQ(tally.unplayed, 0);
    EXPECT_TRUE(contains(report.str(), "over its bound: csm:test_nand2/B->Y/always/rise at exp_80p/pi_1k: delay +5.01%"))
        << report.str();
    EXPECT_TRUE(contains(report.str(), "at fast_slow/c10f: delay +0.00% (+0.00 ps), slew +5.01% (+4.01 ps)")) << report.str();

    // a row marked pass whose model value is missing fails, and a missing row is named
    rows[3].model_delay_ps.reset();
    rows.erase(rows.begin());
    report.str("");
    tally = CheckTally{};
    check_written_points(model, key, pointers(rows), playback, report, tally);
    EXPECT_EQ(tally.failing_points, 3) << report.str();
    EXPECT_EQ(tally.unplayed, 1);
    EXPECT_TRUE(contains(report.str(), "not played back: csm:test_nand2/B->Y/always/rise has no row at exp_80p/c10f")) << report.str();
}

TEST(CheckWrittenPoints, ReleaseJudgedAtFivePercentOnItsHeldPoints) {
    PlaybackConfig playback =
        read_playback_text(kGoodPoints + "[[playback.wider]]\nclass = \"chain/2+\"\npct = 10.0\nreason = \"coupling\"\n", "points.toml");
    CsmModel model = nand_model("nand2_b_release", "B", TimingType::three_state_disable);
    std::vector<PlaybackPoint> rows = {nand_row(model, "exp_80p", kHeldLoad, 104.99), nand_row(model, "fast_slow", kHeldLoad, 105.01)};
    rows[1].status = "pass";
    std::ostringstream report;
    CheckTally tally;
    check_written_points(model, "key", pointers(rows), playback, report, tally);
    EXPECT_EQ(tally.failing_points, 1) << report.str();
    EXPECT_EQ(tally.unplayed, 0) << report.str();
    EXPECT_TRUE(contains(report.str(), "fast_slow/held_half_vdd: release +5.01% (+5.01 ps), bound 5% or 2 ps")) << report.str();
}

TEST(CheckOmittedModels, MissedModelNamesItsWorstPointInBothOrders) {
    for (bool first_worse : {true, false}) {
        CellFiles files;
        files.path = "cells/tt/test_nand2/csm.json";
        files.cell.cell = "test_nand2";
        files.cell.models = {nand_model("nand2_a_rise", "A"), nand_model("nand2_b_rise", "B")};
        files.cell.models.push_back(nand_model("nand2_a_fall", "A"));
        files.cell.models.back().input_edge = RiseFall::fall;
        files.cell.models.back().status = "not_built";
        files.cell.models.back().reason = "the fit is not built";
        const CsmModel& missed = files.cell.models[1];
        files.rows = {nand_row(missed, "exp_80p", "c10f", first_worse ? 108 : 106),
                      nand_row(missed, "fast_slow", "c10f", first_worse ? 106 : 108)};
        CellIndex index = index_cell(files);
        liberty::PendingList pending;
        pending.keys = {"csm:test_nand2/A->Y/always/fall"};
        std::ostringstream report;
        CheckTally tally;
        check_omitted_models(files, index, {"nand2_a_rise"}, pending, report, tally);
        EXPECT_EQ(tally.models, 3);
        EXPECT_EQ(tally.written_models, 1);
        EXPECT_EQ(tally.pending_models, 1);
        EXPECT_EQ(tally.missing_models, 1);
        EXPECT_EQ(tally.unplayed, 1) << report.str();
        EXPECT_TRUE(contains(report.str(), "fitted model not played back: csm:test_nand2/A->Y/always/rise")) << report.str();
        std::string worst = first_worse ? "exp_80p/c10f" : "fast_slow/c10f";
        EXPECT_TRUE(contains(report.str(), "missing model: csm:test_nand2/B->Y/always/rise is not in csm.sp and has no pending row "
                                           "(missed at " + worst + ": delay +8.00%"))
            << report.str();
    }
}

TEST(CheckStaleRows, RowOfAWrittenOrUnknownModelIsStale) {
    CellFiles files;
    files.path = "cells/tt/test_nand2/csm.json";
    files.cell.cell = "test_nand2";
    files.cell.models = {nand_model("nand2_a_rise", "A"), nand_model("nand2_b_rise", "B")};
    CellIndex index = index_cell(files);
    liberty::PendingList pending;
    pending.keys = {"csm:test_nand2/A->Y/always/rise", "csm:test_nand2/B->Y/always/rise", "csm:test_nand2/C->Y/always/rise",
                    "csm:test_nand2x/A->Y/always/rise", "csm:*"};
    std::ostringstream report;
    CheckTally tally;
    check_stale_rows(files, index, {"nand2_a_rise"}, pending, report, tally);
    EXPECT_EQ(tally.stale_rows, 2) << report.str();
    EXPECT_TRUE(contains(report.str(), "stale pending row: csm:test_nand2/A->Y/always/rise names a model written in csm.sp"))
        << report.str();
    EXPECT_TRUE(contains(report.str(), "stale pending row: csm:test_nand2/C->Y/always/rise names no model of " + files.path))
        << report.str();
}

TEST(CheckTally, EveryFindingCountsAndTheSummaryNamesThem) {
    CheckTally tally;
    tally.models = 7;
    tally.written_models = 4;
    tally.pending_models = 2;
    EXPECT_EQ(tally.findings(), 0);
    int CheckTally::*kinds[] = {&CheckTally::missing_models, &CheckTally::failing_points, &CheckTally::unplayed,
                                &CheckTally::foreign, &CheckTally::changed, &CheckTally::stale_rows};
    for (auto kind : kinds) {
        CheckTally one = tally;
        one.*kind = 1;
        EXPECT_EQ(one.findings(), 1);
    }
    tally.missing_models = 1;
    tally.stale_rows = 3;
    std::ostringstream report;
    print_check_summary(2, tally, report);
    EXPECT_EQ(report.str(), "check-csm: 2 cells, 7 models: 4 written, 2 pending, 1 missing; 0 written points over their bound, "
                            "0 not played back, 0 foreign, 0 changed since playback, 3 stale pending rows\n");
}
