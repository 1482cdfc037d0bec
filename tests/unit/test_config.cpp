#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>

#include "nldm/config.h"
#include "spice/deck.h"
#include "spice/measure.h"
#include "spice/runner.h"
#include "util/error.h"
#include "util/files.h"

#include "spice_fixtures.h"

using namespace stackarc;
using namespace stackarc::test;
namespace fs = std::filesystem;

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
    fs::path folder = test_folder("config_kit");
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
    fs::path folder = test_folder("config_bad");
    std::ofstream(folder / "garbled.toml") << "[kit\nname = 1\n";
    EXPECT_THROW(read_config((folder / "garbled.toml").string()), InputError);
    std::ofstream(folder / "short.toml") << "[kit]\nname = \"sky130hd\"\n";
    EXPECT_THROW(read_config((folder / "short.toml").string()), InputError);
    EXPECT_THROW(read_config((folder / "absent.toml").string()), InputError);
}

// The tt model file loads only the continuous FET sections; the delay must equal the one with
// the kit's whole tt section exactly, as ngspice prints it.
TEST(SpiceRuns, ContinuousSectionsEqualTheWholeTtSection) {
    Bench bench = make_bench("models");
    Runner runner((bench.folder / "runs").string(), (bench.folder / "cache").string(), 2);
    Deck continuous{"continuous",
                    fill_template(read_text(kSource + "/tests/cases/models_continuous.sp"),
                                  {{"MODEL_FILE", bench.setup.model_file}, {"NETLIST", bench.setup.netlist}},
                                  "models_continuous.sp"),
                    {bench.setup.model_file, bench.setup.netlist}};
    Deck whole{"whole",
               fill_template(read_text(kSource + "/tests/cases/models_full_lib.sp"),
                             {{"MODELS", bench.models}, {"NETLIST", bench.setup.netlist}}, "models_full_lib.sp"),
               {bench.setup.netlist}};
    auto fast = run_single(runner, continuous, 2);
    auto full = run_single(runner, whole, 2);
    EXPECT_GT(fast[0], 1e-11);
    EXPECT_EQ(fast[0], full[0]);
    EXPECT_EQ(fast[1], full[1]);
}
