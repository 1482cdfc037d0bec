#pragma once

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

#include "nldm/config.h"
#include "spice/cell_deck.h"
#include "spice/deck.h"
#include "spice/measure.h"
#include "spice/runner.h"
#include "test_folder.h"
#include "util/files.h"

namespace stackarc::test {

namespace fs = std::filesystem;

inline const std::string kSource = STACKARC_SOURCE_DIR;
inline const std::string kNand4 = "sky130_fd_sc_hd__nand4_2";
inline const std::string kEbufn = "sky130_fd_sc_hd__ebufn_2";
inline const std::vector<std::string> kNand4Ports = {"A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y"};
inline const std::vector<std::string> kEbufnPorts = {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"};

// A cell of the kit at tt with its rails and the project's templates, naming no file of its own
inline CellSetup rail_setup(const std::string& cell, const std::vector<std::string>& ports) {
    CellSetup setup;
    setup.cell = cell;
    setup.ports = ports;
    setup.power = "VPWR";
    setup.ground = "VGND";
    setup.nwell = "VPB";
    setup.pwell = "VNB";
    setup.template_dir = kSource + "/templates";
    setup.corner = read_config(kSource + "/config/sky130hd.toml").corner("tt");
    return setup;
}

// An extracted cell of tests/cases at tt, with the model file that characterise writes placed in
// `folder`
inline CellSetup cell_setup(const fs::path& folder, const std::string& cell, const std::vector<std::string>& ports) {
    if (!std::getenv("PDK_ROOT")) throw std::runtime_error("PDK_ROOT is not set");
    Config config = read_config(kSource + "/config/sky130hd.toml");
    CellSetup setup = rail_setup(cell, ports);
    setup.netlist = kSource + "/tests/cases/netlists/" + cell + ".spice";
    setup.model_file = (folder / "tt.spice").string();
    write_if_changed(setup.model_file, fill_template(read_template(setup.template_dir, "models.sp"),
                                                     {{"MODELS", config.models}, {"PROCESS", "tt"}}, "models.sp"));
    return setup;
}

inline CellSetup ebufn_setup(const fs::path& folder) { return cell_setup(folder, kEbufn, kEbufnPorts); }

struct Bench {
    fs::path folder;
    CellSetup setup;
    std::string models;
};

// A fresh folder of the running test with a cell set up in it
inline Bench make_bench(const std::string& name, const std::string& cell = kNand4,
                        const std::vector<std::string>& ports = kNand4Ports) {
    Bench bench;
    bench.folder = test_folder(name);
    bench.setup = cell_setup(bench.folder, cell, ports);
    bench.models = read_config(kSource + "/config/sky130hd.toml").models;
    return bench;
}

// Values of the one point of a deck, or NaN and a test failure
inline std::vector<double> run_single(Runner& runner, const Deck& deck, size_t count) {
    auto results = runner.run({deck}, deck.name);
    EXPECT_TRUE(results[0].ran) << results[0].message;
    PointValues values = read_points(results[0].lines, {0}, count);
    if (!values.values.count(0)) {
        ADD_FAILURE() << deck.name << ": " << (values.failed.count(0) ? values.failed[0] : "no values");
        return std::vector<double>(count, NAN);
    }
    return values.values[0];
}

}  // namespace stackarc::test
