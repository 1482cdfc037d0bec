#include <gtest/gtest.h>

#include <filesystem>
#include <functional>
#include <sstream>
#include <string>

#include <nlohmann/json.hpp>

#include "commands.h"
#include "liberty/arc_check.h"
#include "test_folder.h"
#include "util/error.h"
#include "util/files.h"

using namespace stackarc;
using nlohmann::json;
namespace fs = std::filesystem;

namespace {

std::string source_path(const std::string& relative) { return std::string(STACKARC_SOURCE_DIR) + "/" + relative; }

std::string case_path(const std::string& name) { return source_path("tests/cases/check_arcs/" + name); }

std::string nldm_path(const std::string& cell) {
    if (cell == "test_mux2i" || cell == "test_ebufn") return case_path(cell + ".nldm.json");
    return source_path("tests/cases/liberty/" + cell + ".nldm.json");
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

struct Outcome {
    int status;
    std::string report;
};

class CheckArcs : public ::testing::Test {
protected:
    void SetUp() override {
        folder_ = test::test_folder();

        options_.lib = (folder_ / "stackarc_tt.lib").string();
        options_.kit_lib = case_path("kit_like.lib");
        options_.pending = case_path("pending");
        for (const char* cell : {"test_nand2", "test_ebufn", "test_mux2i", "test_inv"})
            options_.arcs.push_back(case_path(std::string(cell) + ".arcs.json"));
    }

    // Writes the library from the cases' nldm.json files, with one cell's file changed first.
    void write_library(const std::string& changed_cell = "", const std::function<void(json&)>& change = {}) {
        LibertyOptions liberty;
        liberty.config = source_path("config/sky130hd.toml");
        liberty.corner = "tt";
        liberty.out = options_.lib;
        for (const char* cell : {"test_nand2", "test_ebufn", "test_mux2i"}) {
            std::string path = nldm_path(cell);
            if (cell == changed_cell) {
                json document = json::parse(read_text(path));
                change(document);
                path = (folder_ / (std::string(cell) + ".nldm.json")).string();
                write_if_changed(path, document.dump());
            }
            liberty.inputs.push_back(path);
        }
        ASSERT_EQ(run_liberty(liberty), 0);
    }

    // Drops the arc without a condition of the written cell with this related_pin and sense.
    void write_library_without(const std::string& cell, const std::string& related_pin, const std::string& sense) {
        write_library(cell, [&](json& document) {
            auto& arcs = document["arcs"];
            size_t before = arcs.size();
            for (size_t i = 0; i < arcs.size(); ++i)
                if (arcs[i]["related_pin"] == related_pin && arcs[i]["timing_sense"] == sense && arcs[i]["when"].is_null())
                    arcs.erase(i--);
            ASSERT_EQ(arcs.size(), before - 1);
        });
    }

    void add_pending_rows(const std::string& rows) {
        std::string path = (folder_ / "pending").string();
        write_if_changed(path, read_text(case_path("pending")) + rows);
        options_.pending = path;
    }

    Outcome run() {
        std::ostringstream report;
        int status = liberty::check_arcs(options_, report);
        return {status, report.str()};
    }

    fs::path folder_;
    CheckArcsOptions options_;
};

}  // namespace

// COMPLETENESS

TEST_F(CheckArcs, CompleteLibraryPasses) {
    write_library();
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 0) << outcome.report;
    EXPECT_FALSE(contains(outcome.report, "missing arc")) << outcome.report;
    EXPECT_TRUE(contains(outcome.report, "check-arcs: 4 cells (1 pending, 0 missing), 20 arcs (7 from both, "
                                         "12 discovered only, 1 kit only): 19 written, 1 pending, 0 missing"))
        << outcome.report;
}

TEST_F(CheckArcs, RemovedArcIsReported) {
    write_library_without("test_nand2", "B", "negative_unate");
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "missing arc: test_nand2 B -> Y combinational negative_unate (from: both)\n"))
        << outcome.report;
    EXPECT_TRUE(contains(outcome.report, "1 missing\n")) << outcome.report;
}

TEST_F(CheckArcs, RemovedArcNamedInPendingPasses) {
    write_library_without("test_nand2", "B", "negative_unate");
    add_pending_rows("arcs:test_nand2/B->Y/combinational/negative_unate   delay misses by 12%\n");
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 0) << outcome.report;
    EXPECT_TRUE(contains(outcome.report, "18 written, 2 pending, 0 missing")) << outcome.report;
}

TEST_F(CheckArcs, RemovedStateIsReported) {
    write_library("test_mux2i", [](json& document) {
        auto& arcs = document["arcs"];
        size_t before = arcs.size();
        for (size_t i = 0; i < arcs.size(); ++i)
            if (arcs[i]["when"] == "A0&!A1") arcs.erase(i--);
        ASSERT_EQ(arcs.size(), before - 1);
    });
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report,
                         "missing arc: test_mux2i S -> Y combinational negative_unate when A0&!A1 (from: discovered)\n"))
        << outcome.report;
    EXPECT_TRUE(contains(outcome.report, "1 missing\n")) << outcome.report;

    add_pending_rows("arcs:test_mux2i/S->Y/combinational/negative_unate/A0&!A1   state misses by 7%\n");
    outcome = run();
    EXPECT_EQ(outcome.status, 0) << outcome.report;
}

TEST_F(CheckArcs, StateWithoutItsConditionIsReported) {
    write_library("test_mux2i", [](json& document) {
        for (auto& arc : document["arcs"])
            if (arc["when"] == "!A0&A1") arc["when"] = "!A0";
    });
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "positive_unate when !A0&A1 (from: discovered)")) << outcome.report;
}

TEST_F(CheckArcs, WildcardRowExcusesNothing) {
    write_library_without("test_nand2", "B", "negative_unate");
    add_pending_rows("arcs:test_nand2/*   every arc of the cell\narcs:test_nand2/B->Y/*   every arc of the pair\n");
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "missing arc: test_nand2 B -> Y")) << outcome.report;
}

TEST_F(CheckArcs, RowOfAnotherArcExcusesNothing) {
    write_library_without("test_nand2", "B", "negative_unate");
    add_pending_rows("arcs:test_nand2/B->Y/combinational/positive_unate   other sense\n"
                     "arcs:test_nand2/A->Y/combinational/negative_unate   other pin\n"
                     "arcs:test_nand2/B->Y/three_state_enable/negative_unate   other type\n"
                     "arcs:test_mux2i/B->Y/combinational/negative_unate   other cell\n"
                     "arcs:test_nand2/B->Y/combinational/negative_unat   one letter short\n");
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "missing arc: test_nand2 B -> Y combinational negative_unate")) << outcome.report;
}

TEST_F(CheckArcs, DiscoveredOnlyArcIsReported) {
    write_library_without("test_mux2i", "S", "positive_unate");
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "missing arc: test_mux2i S -> Y combinational positive_unate (from: discovered)"))
        << outcome.report;
}

TEST_F(CheckArcs, KitOnlyArcIsReported) {
    write_library();
    write_if_changed((folder_ / "pending").string(), "stackarc:liberty:test_inv/tt/present   not characterised\n");
    options_.pending = (folder_ / "pending").string();
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "missing arc: test_mux2i S -> Y combinational non_unate (from: kit)\n"))
        << outcome.report;
}

TEST_F(CheckArcs, AbsentCellIsReportedUnlessPending) {
    write_library();
    write_if_changed((folder_ / "pending").string(),
                     "arcs:test_mux2i/S->Y/combinational/non_unate   written as two unate arcs\n"
                     "stackarc:liberty:test_inv/ss/present   other corner\n"
                     "stackarc:liberty:tt/present   corner row\n");
    options_.pending = (folder_ / "pending").string();
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(contains(outcome.report, "missing cell: test_inv")) << outcome.report;
}

TEST_F(CheckArcs, ArcOrderDoesNotMatter) {
    write_library();
    options_.arcs.pop_back();
    options_.kit_lib = case_path("reordered.lib");
    Outcome outcome = run();
    EXPECT_EQ(outcome.status, 0) << outcome.report;

    options_.kit_lib = options_.lib;
    options_.lib = case_path("reordered.lib");
    outcome = run();
    EXPECT_EQ(outcome.status, 0) << outcome.report;
}

// INPUTS THAT CANNOT BE CHECKED

TEST_F(CheckArcs, MissingLibraryFails) {
    options_.lib = (folder_ / "absent.lib").string();
    EXPECT_ANY_THROW(run());
}

TEST_F(CheckArcs, MissingKitLibraryFails) {
    write_library();
    options_.kit_lib = case_path("nokit.lib");
    EXPECT_ANY_THROW(run());
}

TEST_F(CheckArcs, KitWithoutTheCellFails) {
    write_library();
    options_.kit_lib = case_path("reordered.lib");
    EXPECT_THROW(run(), InputError);
}

TEST_F(CheckArcs, GarbledLibraryFails) {
    write_library();
    std::string text = read_text(options_.lib);
    write_if_changed(options_.lib, text.substr(0, text.size() / 2));
    EXPECT_ANY_THROW(run());
}

TEST_F(CheckArcs, LibraryWithoutCornerFails) {
    write_if_changed(options_.lib, "library (\"bare\") {\n    cell (\"test_nand2\") {\n    }\n}\n");
    EXPECT_THROW(run(), InputError);
}

TEST_F(CheckArcs, MissingPendingListFails) {
    write_library();
    options_.pending = (folder_ / "absent_pending").string();
    EXPECT_ANY_THROW(run());
}

TEST_F(CheckArcs, GarbledPendingListFails) {
    write_library();
    options_.pending = case_path("garbled_arc_row");
    EXPECT_THROW(run(), InputError);
    options_.pending = case_path("garbled_no_reason");
    EXPECT_THROW(run(), InputError);
}

TEST(PendingList, ConditionalArcRowNeedsOneCondition) {
    EXPECT_NO_THROW(liberty::read_pending_text("arcs:c/S->Y/combinational/negative_unate/A0&!A1   reason\n", "rows"));
    EXPECT_THROW(liberty::read_pending_text("arcs:c/S->Y/combinational/negative_unate/   reason\n", "rows"), InputError);
}

TEST_F(CheckArcs, MissingOrGarbledArcsFileFails) {
    write_library();
    options_.arcs.push_back((folder_ / "absent.arcs.json").string());
    EXPECT_ANY_THROW(run());

    options_.arcs.back() = (folder_ / "garbled.arcs.json").string();
    write_if_changed(options_.arcs.back(), "{\"cell\": \"test_inv\", \"arcs\": [{\"related_pin\": \"A\"");
    EXPECT_THROW(run(), InputError);
}

TEST_F(CheckArcs, SecondArcsFileOfOneCellFails) {
    write_library();
    options_.arcs.push_back(options_.arcs.front());
    EXPECT_THROW(run(), InputError);
}

// PENDING ROWS

TEST(PendingList, ReadsKeysAndSkipsComments) {
    auto pending = liberty::read_pending_text(
        "# heading\n\n  arcs:c/A->Y/combinational/negative_unate   reason with words\r\n"
        "stackarc:liberty:c/tt/present\tnot yet\narcs:*   every arc\n",
        "pending");
    EXPECT_EQ(pending.keys.size(), 3u);
    EXPECT_TRUE(pending.names("arcs:c/A->Y/combinational/negative_unate"));
    EXPECT_TRUE(pending.names("stackarc:liberty:c/tt/present"));
    EXPECT_FALSE(pending.names("# heading"));
}

TEST(PendingList, GarbledRowsFail) {
    for (const char* row : {"arcs:c/A->Y/combinational   no sense", "arcs:c/A->Y/combinational/negative_unate/A/B   extra",
                            "arcs:c/A->Y/combinational/negative_unate/A&&   garbled condition",
                            "arcs:c/->Y/combinational/negative_unate   no related pin",
                            "arcs:c/A->/combinational/negative_unate   no pin", "arcs:/A->Y/combinational/negative_unate   no cell",
                            "arcs:c/A->Y/combinational/negative_unate/   trailing slash", "nokind   no colon",
                            ":c   empty kind", "arcs:   empty name", "csm:fit", "csm:fit \x01 control"})
        EXPECT_THROW(liberty::read_pending_text(std::string(row) + "\n", "pending"), InputError) << row;
}

TEST(PendingList, LockedListReads) {
    auto pending = liberty::read_pending_file(source_path("signoff/pending"));
    EXPECT_TRUE(pending.names("arcs:*"));
    EXPECT_FALSE(pending.names("stackarc:liberty:sky130_fd_sc_hd__nand4_2/tt/present"));
}

// DISCOVERED ARCS

TEST(DiscoveredArcs, GivesOneArcPerSense) {
    auto cell = liberty::read_discovered_file(case_path("test_mux2i.arcs.json"));
    EXPECT_EQ(cell.cell, "test_mux2i");
    EXPECT_EQ(cell.arcs.size(), 10u);
    EXPECT_EQ(cell.arcs.count({"test_mux2i", "S", "Y", "combinational", "positive_unate", ""}), 1u);
    EXPECT_EQ(cell.arcs.count({"test_mux2i", "S", "Y", "combinational", "negative_unate", ""}), 1u);
    EXPECT_EQ(cell.arcs.count({"test_mux2i", "S", "Y", "combinational", "negative_unate", "A0&!A1"}), 1u);
    EXPECT_EQ(cell.arcs.count({"test_mux2i", "S", "Y", "combinational", "positive_unate", "A0&!A1"}), 0u);
}

TEST(DiscoveredArcs, ArcWithoutStatesFails) {
    EXPECT_THROW(liberty::read_discovered_text(
                     R"({"cell": "c", "arcs": [{"related_pin": "A", "pin": "Y", "timing_type": "combinational", "states": []}]})",
                     "arcs.json"),
                 InputError);
    EXPECT_THROW(liberty::read_discovered_text(
                     R"({"cell": "c", "arcs": [{"related_pin": "A", "pin": "Y", "states": [{"timing_sense": "negative_unate"}]}]})",
                     "arcs.json"),
                 InputError);
}
