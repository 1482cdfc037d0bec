#pragma once

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "commands.h"
#include "csm/playback.h"
#include "spice/deck.h"
#include "test_folder.h"
#include "util/error.h"
#include "util/files.h"

namespace playback_fixtures {

using namespace stackarc;
using namespace stackarc::csm;
using nlohmann::json;
using stackarc::test::test_folder;
namespace fs = std::filesystem;

inline const std::string kSource = STACKARC_SOURCE_DIR;
inline const std::string kConfig = kSource + "/config/sky130hd.toml";
inline const std::string kEbufnCase = kSource + "/tests/cases/csm/ebufn_2";

inline bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }


// Runs `action`, which must throw an InputError whose message names `file` and holds `part`
inline void expect_input_error(const std::function<void()>& action, const std::string& file, const std::string& part = "") {
    try {
        action();
        ADD_FAILURE() << "no error for " << file;
    } catch (const InputError& error) {
        EXPECT_TRUE(contains(error.what(), file)) << error.what();
        EXPECT_TRUE(contains(error.what(), part)) << error.what();
    }
}

inline const std::string kGoodPoints = R"(
[[playback.shape]]
name = "exp_80p"
kind = "exponential"
tau_ns = 0.08

[[playback.shape]]
name = "fast_slow"
kind = "two_slope"
knee = 0.4
first_ns = 0.03
second_ns = 1.2

[[playback.load]]
name = "c10f"
kind = "capacitor"
c_pf = 0.010

[[playback.load]]
name = "pi_1k"
kind = "rc_pi"
near_pf = 0.015
r_ohm = 1000
far_pf = 0.015
)";

inline std::string replaced(std::string text, const std::string& from, const std::string& to) {
    size_t position = text.find(from);
    if (position == std::string::npos) throw std::runtime_error("case text lacks '" + from + "'");
    return text.replace(position, from.size(), to);
}

// PLAYBACK BENCHES
// The test models of tests/cases/csm/inv_1 put the extracted inv_1 behind the model ports: the
// rise model is the cell itself, the fall model carries 10 fF more at its output.

struct Bench {
    fs::path folder;
    PlaybackOptions options;
    fs::path cell_dir;
};

inline Bench make_bench(const std::string& points) {
    if (!std::getenv("PDK_ROOT")) throw std::runtime_error("PDK_ROOT is not set");
    Bench bench;
    bench.folder = test_folder();
    fs::create_directories(bench.folder / "config");
    fs::copy(kSource + "/templates", bench.folder / "templates");
    std::string config = read_text(kConfig);
    config = config.substr(0, config.find("# PLAYBACK")) + points;
    write_if_changed((bench.folder / "config" / "sky130hd.toml").string(), config);

    bench.cell_dir = bench.folder / "cells" / "tt" / "sky130_fd_sc_hd__inv_1";
    fs::path work = bench.folder / "work";
    std::string netlist = kSource + "/tests/cases/netlists/sky130_fd_sc_hd__inv_1.spice";
    json csm = json::parse(read_text(kSource + "/tests/cases/csm/inv_1/csm.json"));
    csm["netlist"] = netlist;
    write_if_changed((bench.cell_dir / "csm.json").string(), csm.dump(1));
    write_if_changed((bench.cell_dir / "csm_fitted.sp").string(),
                     fill_template(read_text(kSource + "/tests/cases/csm/inv_1/csm_fitted.sp"),
                                   {{"MODEL_FILE", (work / "models" / "tt.spice").string()}, {"NETLIST", netlist}},
                                   "csm_fitted.sp"));

    bench.options.csm = (bench.cell_dir / "csm.json").string();
    bench.options.nldm = kSource + "/tests/cases/csm/inv_1/nldm.json";
    bench.options.config = (bench.folder / "config" / "sky130hd.toml").string();
    bench.options.corner = "tt";
    bench.options.work = work.string();
    bench.options.jobs = 1;
    return bench;
}

// The models of tests/cases/csm/ebufn_2 put the extracted ebufn_2 behind the model ports, the
// disable one behind an ideal delay line on TE_B, so that its release comes exactly the line's delay
// late. release_rc.sp holds a current that decays with a known time constant.

inline const std::string kOneShape = "[[playback.shape]]\nname = \"exp_80p\"\nkind = \"exponential\"\ntau_ns = 0.08\n\n"
                                     "[[playback.load]]\nname = \"c10f\"\nkind = \"capacitor\"\nc_pf = 0.010\n";

struct EbufnBench {
    Bench bench;
    std::string netlist, model_file;

    // Keeps the one model of csm.json named `model` and writes `fitted` with its fields filled
    void use(const std::string& model, const std::string& fitted, const std::map<std::string, std::string>& fields) const {
        json csm = json::parse(read_text(kEbufnCase + "/csm.json"));
        csm["netlist"] = netlist;
        json kept = json::array();
        for (const auto& entry : csm["models"])
            if (entry["name"] == model) kept.push_back(entry);
        csm["models"] = kept;
        write_if_changed(bench.options.csm, csm.dump(1));
        std::map<std::string, std::string> all = fields;
        all["MODEL_FILE"] = model_file;
        all["NETLIST"] = netlist;
        std::string text = read_text(kEbufnCase + "/" + fitted);
        for (auto field = all.begin(); field != all.end();)
            field = text.find("{{" + field->first + "}}") == std::string::npos ? all.erase(field) : std::next(field);
        write_if_changed((bench.cell_dir / "csm_fitted.sp").string(), fill_template(text, all, fitted));
    }

    std::vector<PlaybackPoint> play() const {
        if (run_playback(bench.options) != 0) throw std::runtime_error("playback failed");
        return read_playback_csv((bench.cell_dir / "playback.csv").string());
    }
};

inline EbufnBench make_ebufn_bench(const std::string& points) {
    if (!std::getenv("PDK_ROOT")) throw std::runtime_error("PDK_ROOT is not set");
    EbufnBench result;
    Bench& bench = result.bench;
    bench.folder = test_folder();
    fs::create_directories(bench.folder / "config");
    fs::copy(kSource + "/templates", bench.folder / "templates");
    std::string config = read_text(kConfig);
    write_if_changed((bench.folder / "config" / "sky130hd.toml").string(), config.substr(0, config.find("# PLAYBACK")) + points);
    bench.cell_dir = bench.folder / "cells" / "tt" / "sky130_fd_sc_hd__ebufn_2";
    fs::path work = bench.folder / "work";
    result.netlist = kSource + "/tests/cases/netlists/sky130_fd_sc_hd__ebufn_2.spice";
    result.model_file = (work / "models" / "tt.spice").string();
    bench.options.csm = (bench.cell_dir / "csm.json").string();
    bench.options.nldm = kEbufnCase + "/nldm.json";
    bench.options.config = (bench.folder / "config" / "sky130hd.toml").string();
    bench.options.corner = "tt";
    bench.options.work = work.string();
    bench.options.jobs = 1;
    return result;
}

}  // namespace playback_fixtures
