#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include <nlohmann/json.hpp>

#include "commands.h"
#include "test_folder.h"
#include "util/files.h"

using namespace stackarc;
using stackarc::test::test_folder;

namespace {

std::string case_path(const std::string& relative) { return std::string(STACKARC_SOURCE_DIR) + "/tests/cases/" + relative; }

std::string cell_path(const std::string& cell) { return case_path("netlists/sky130_fd_sc_hd__" + cell + ".spice"); }

std::string error_of_recognise(const std::string& netlist, const std::string& cell, const std::string& out) {
    try {
        RecogniseOptions options{netlist, cell, out};
        run_recognise(options);
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

}  // namespace

TEST(Recognise, CommandWritesArcsJson) {
    auto out = (test_folder() / "recognise" / "arcs.json").string();
    RecogniseOptions options{cell_path("ebufn_2"), "sky130_fd_sc_hd__ebufn_2", out};
    ASSERT_EQ(run_recognise(options), 0);

    auto document = nlohmann::json::parse(read_text(out));
    for (const std::string key : {"cell", "netlist", "ports", "power", "ground", "nwell", "pwell", "inputs", "outputs",
                                  "truth_table", "stages", "arcs"})
        EXPECT_TRUE(document.contains(key)) << key;
    EXPECT_EQ(document["cell"], "sky130_fd_sc_hd__ebufn_2");
    EXPECT_EQ(document["power"], "VPWR");
    EXPECT_EQ(document["inputs"], nlohmann::json({"A", "TE_B"}));
    EXPECT_EQ(document["outputs"][0]["three_state"], "TE_B");
    EXPECT_EQ(document["truth_table"]["Z"], "01ZZ");
    EXPECT_EQ(document["stages"].size(), 3u);
    const auto& link = document["arcs"][0]["states"][0]["edges"][0]["chain"][0];
    for (const std::string key : {"stage", "output", "switching_input", "network", "depth", "position"})
        EXPECT_TRUE(link.contains(key)) << key;

    auto inverter = (std::filesystem::path(out).parent_path() / "inv.json").string();
    RecogniseOptions single{cell_path("inv_1"), "sky130_fd_sc_hd__inv_1", inverter};
    ASSERT_EQ(run_recognise(single), 0);
    auto state = nlohmann::json::parse(read_text(inverter))["arcs"][0]["states"][0];
    EXPECT_TRUE(state["when"].is_null());
    EXPECT_TRUE(state["sdf_cond"].is_null());
    EXPECT_TRUE(state["side"].is_object() && state["side"].empty());

    // A second run leaves the same file alone
    auto written = std::filesystem::last_write_time(out);
    ASSERT_EQ(run_recognise(options), 0);
    EXPECT_EQ(std::filesystem::last_write_time(out), written);
}

TEST(Recognise, BadNetlistsFailAndWriteNothing) {
    auto folder = test_folder() / "bad";
    struct Case {
        std::string file, cell;
        int line;
        std::string words;
    };
    std::vector<Case> cases{
        {"netlists_bad/garbled_line.spice", "inv_garbled", 4, "cannot read length"},
        {"netlists_bad/truncated.spice", "inv_truncated", 6, "no .ends"},
        {"netlists_bad/unknown_model.spice", "inv_unknown_model", 4, "unknown device model"},
        {"netlists/sky130_fd_sc_hd__inv_1.spice", "sky130_fd_sc_hd__inv_2", 0, "no subcircuit"},
        {"netlists_bad/unused_port.spice", "inv_unused_port", 3, "port 'B'"},
        {"netlists_bad/conflict.spice", "conflict", 3, "both conduct for A=0 B=1"},
        {"netlists_bad/loop.spice", "loop", 3, "sequential, not supported"},
    };
    for (const auto& item : cases) {
        SCOPED_TRACE(item.file);
        std::string path = case_path(item.file);
        std::string out = (folder / (item.cell + ".json")).string();
        std::string message = error_of_recognise(path, item.cell, out);
        std::string location = item.line > 0 ? path + ":" + std::to_string(item.line) + ": " : path + ": ";
        EXPECT_EQ(message.rfind(location, 0), 0u) << message;
        EXPECT_NE(message.find(item.words), std::string::npos) << message;
        EXPECT_FALSE(std::filesystem::exists(out));
    }
}
