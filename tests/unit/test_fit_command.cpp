#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include <nlohmann/json.hpp>

#include "commands.h"
#include "csm/capacitance.h"
#include "csm/law.h"
#include "csm/model.h"
#include "csm_fixtures.h"
#include "spice_fixtures.h"
#include "nldm/characterise.h"
#include "nldm/config.h"
#include "spice/measure.h"
#include "spice/runner.h"
#include "util/error.h"
#include "util/files.h"

using namespace stackarc;
using namespace stackarc::csm;
namespace fs = std::filesystem;
using nlohmann::json;

namespace {

// Fits inv_1, buf_8 and nand4_2 from the committed extracted netlists into a folder of this process,
// which the tests that read the fits share. ctest runs each test in a process of its own, so the fits
// take a lock and share one deck cache, and a second process finds every deck there.
struct Fitted {
    fs::path folder;
    json inverter, buffer, nand;
};

const Fitted& fitted_cells() {
    static Fitted fitted = [] {
        if (!std::getenv("PDK_ROOT")) throw std::runtime_error("PDK_ROOT is not set");
        Fitted result;
        result.folder = process_folder("fitted_cells");
        fs::path shared = fs::temp_directory_path() / "stackarc_csm_shared";
        fs::create_directories(shared / "cache");
        int lock = open((shared / "lock").c_str(), O_CREAT | O_RDWR, 0644);
        if (lock < 0 || flock(lock, LOCK_EX) != 0) throw std::runtime_error("cannot lock the shared fit cache");
        fs::create_directory_symlink(shared / "cache", result.folder / "cache");
        for (const char* cell : {"inv_1", "buf_8", "nand4_2"}) {
            std::string name = std::string("sky130_fd_sc_hd__") + cell;
            std::string arcs = (result.folder / "cells" / name / "arcs.json").string();
            RecogniseOptions recognise{kSource + "/tests/cases/netlists/" + name + ".spice", name, arcs};
            if (run_recognise(recognise) != 0) throw std::runtime_error("recognise failed");
            FitOptions options{arcs, kSource + "/config/sky130hd.toml", "tt",
                               (result.folder / "cells" / "tt" / name / "csm.json").string(), result.folder.string(), 2};
            if (run_fit(options) != 0) throw std::runtime_error("fit failed");
        }
        flock(lock, LOCK_UN);
        close(lock);
        result.inverter = json::parse(read_text((result.folder / "cells/tt/sky130_fd_sc_hd__inv_1/csm.json").string()));
        result.buffer = json::parse(read_text((result.folder / "cells/tt/sky130_fd_sc_hd__buf_8/csm.json").string()));
        result.nand = json::parse(read_text((result.folder / "cells/tt/sky130_fd_sc_hd__nand4_2/csm.json").string()));
        return result;
    }();
    return fitted;
}

const json& device_law(const json& document, const std::string& polarity) {
    for (const auto& device : document.at("device_laws"))
        if (device.at("polarity") == polarity) return device;
    throw std::runtime_error("no " + polarity + " device law");
}

}  // namespace

// REST STATE
// Every written model's own DC operating point puts its output and the node between its stages at
// their rails, with the input at either level, at the corner's supply and at 1.6 V: the clamps keep
// the laws from running to a far voltage, and the pull-up follows the supply node.
TEST(FittedModels, RestAtTheRails) {
    const Fitted& fitted = fitted_cells();
    Runner runner((fitted.folder / "rest_runs").string(), (fitted.folder / "rest_cache").string(), 2);
    int id = 0, checked = 0;
    for (const json* document : {&fitted.inverter, &fitted.buffer, &fitted.nand}) {
        std::string name = document->at("cell");
        fs::path file = fitted.folder / "cells/tt" / name / "csm_fitted.sp";
        for (const auto& model : document->at("models")) {
            if (model.at("status") != "fitted") continue;
            size_t stages = model.at("stages").size();
            for (double supply : {1.8, 1.6}) {
                for (double input : {0.0, supply}) {
                    std::string deck = "* rest state\n.include " + file.string() + "\nVpwr vpwr 0 " + spice_number(supply) +
                                       "\nVgnd vgnd 0 0\nVin in 0 " + spice_number(input) + "\nXm in out vpwr vgnd " +
                                       model.at("name").get<std::string>() + "\n.control\nop\nlet out = v(out)\nlet inner = " +
                                       (stages > 1 ? "v(xm.s1)" : "v(out)") + "\necho \"@point 0 $&out $&inner\"\n.endc\n.end\n";
                    auto values = run_point(runner, "rest" + std::to_string(id++), deck, 2);
                    // every stage inverts
                    bool out_high = (input > 0) == (stages % 2 == 0);
                    bool inner_high = input == 0;
                    std::string where = model.at("name").get<std::string>() + " at " + spice_number(supply) +
                                        " V with the input at " + spice_number(input) + " V";
                    EXPECT_NEAR(values[0], out_high ? supply : 0.0, 0.01) << where;
                    if (stages > 1) {
                        EXPECT_NEAR(values[1], inner_high ? supply : 0.0, 0.01) << where << ", inner node";
                    }
                    ++checked;
                }
            }
        }
    }
    EXPECT_EQ(checked, 12 * 4);
}

// Every kept net of every chain model of nand4_2 rests within 20 mV of where the extracted netlist
// puts it in the state before the model's edge (D low: about 1.38, 1.35 and 1.34 V).
TEST(FittedModels, ChainRestsWhereTheNetlistRests) {
    const Fitted& fitted = fitted_cells();
    const json& document = fitted.nand;
    std::string cell = document.at("cell");
    Runner runner((fitted.folder / "chain_rest_runs").string(), (fitted.folder / "chain_rest_cache").string(), 2);
    fs::path models = fitted.folder / "cells/tt" / cell / "csm_fitted.sp";
    int id = 0, chains = 0;
    for (const auto& model : document.at("models")) {
        const json& stage = model.at("stages")[0];
        if (model.at("status") != "fitted" || stage.at("form") != "chain") continue;
        ++chains;
        std::map<std::string, int> levels = model.at("side").get<std::map<std::string, int>>();
        std::string related = model.at("related_pin");
        levels[related] = model.at("input_edge") == "rise" ? 0 : 1;

        // NETLIST
        std::string netlist = "* netlist rest\n.include " + (fitted.folder / "models" / "tt.spice").string() + "\n.include " + kSource +
                              "/tests/cases/netlists/" + cell + ".spice\n.temp 25\nVpwr vpwr 0 1.8\nXc";
        for (const auto& port : document.at("ports")) {
            std::string name = port;
            if (name == "VPWR" || name == "VPB") netlist += " vpwr";
            else if (name == "VGND" || name == "VNB") netlist += " 0";
            else netlist += " " + name;
        }
        netlist += " " + cell + "\n";
        for (const auto& [pin, level] : levels) netlist += "V" + pin + " " + pin + " 0 " + (level ? "1.8" : "0") + "\n";
        // MODEL
        std::string deck = "* model rest\n.include " + models.string() + "\nVpwr vpwr 0 1.8\nVin in 0 " +
                           (levels[related] ? "1.8" : "0") + "\nXm in out vpwr 0 " + model.at("name").get<std::string>() + "\n";
        std::string netlist_lets, model_lets, netlist_echo, model_echo;
        size_t count = stage.at("kept").size();
        for (size_t k = 0; k < count; ++k) {
            const json& kept = stage.at("kept")[k];
            netlist_lets += "let v" + std::to_string(k) + " = v(xc." + kept.at("net").get<std::string>() + ")\n";
            model_lets += "let v" + std::to_string(k) + " = v(xm." + kept.at("node").get<std::string>() + ")\n";
            netlist_echo += " $&v" + std::to_string(k);
        }
        std::string tail = ".control\nop\n";
        auto netlist_values = run_point(runner, "netlist" + std::to_string(id),
                                        netlist + tail + netlist_lets + "echo \"@point 0" + netlist_echo + "\"\n.endc\n.end\n", count);
        auto model_values = run_point(runner, "model" + std::to_string(id++),
                                      deck + tail + model_lets + "echo \"@point 0" + netlist_echo + "\"\n.endc\n.end\n", count);
        for (size_t k = 0; k < count; ++k) {
            std::string net = stage.at("kept")[k].at("net");
            std::cerr << model.at("name").get<std::string>() << " " << net << ": netlist " << netlist_values[k] << " V, model "
                      << model_values[k] << " V\n";
            EXPECT_NEAR(model_values[k], netlist_values[k], 0.020) << model.at("name") << " net " << net;
        }
    }
    EXPECT_EQ(chains, 6);
}

// HAND CHECKS
// The fitted n of the hd devices against the paper's two-point extraction from the same sweep.
// The law adds DIBL, lambda and a soft knee that the two points ignore, so they differ by a little.
TEST(HandCheck, FittedNAgreesWithTheTwoPointExtraction) {
    const Fitted& fitted = fitted_cells();
    for (const char* polarity : {"nmos", "pmos"}) {
        const json& device = device_law(fitted.inverter, polarity);
        double fitted_n = device.at("law").at("n").get<double>();
        double two_point = device.at("two_point_n").get<double>();
        std::cerr << polarity << ": fitted n " << fitted_n << ", two-point n " << two_point << "\n";
        EXPECT_NEAR(fitted_n, two_point, 0.15 * two_point) << polarity;
        EXPECT_GT(std::fabs(2 * fitted_n - two_point), 0.15 * two_point) << "a factor of 2 must show";
    }
}

// The paper's closed-form delay of an inverter driven by a ramp whose full swing takes tT, for the
// falling output through the NMOS:
//   td = (1/2 - (1 - vT) / (1 + n)) tT + C VDD / (2 ID0)
// against ngspice on the extracted inv_1 at a slow input and a load large against the cell.
TEST(HandCheck, ClosedFormInverterDelayAgainstSimulation) {
    const Fitted& fitted = fitted_cells();
    const double vdd = 1.8, ramp_ns = 0.6, load_pf = 0.05;

    auto closed_form = [&](const json& device, double own_pf) {
        Law law = law_of_json(device.at("law"), "csm.json");
        double vt = (law.vth0 - law.eta * vdd) / vdd;
        return (0.5 - (1 - vt) / (1 + law.n)) * ramp_ns + (load_pf + own_pf) * 1e-12 * vdd / (2 * law.id0) * 1e9;
    };
    // the cell's own output capacitance at mid-rail, from the fitted model of the falling output
    double own_pf = 0;
    for (const auto& model : fitted.inverter.at("models"))
        if (model.at("output_edge") == "fall") {
            VoltageTable coo;
            const json* found = nullptr;
            for (const auto& entry : model.at("stages")[0].at("capacitance"))
                if (entry.at("node") == "Y" && entry.at("from") == "Y") found = &entry.at("table");
            ASSERT_TRUE(found) << "no output entry in the capacitance of " << model.at("name");
            const json& table = *found;
            coo.vin = table.at("vin").get<std::vector<double>>();
            coo.vout = table.at("vout").get<std::vector<double>>();
            coo.values = table.at("values").get<std::vector<std::vector<double>>>();
            own_pf = interpolate(coo, vdd, vdd / 2) * 1e12;
        }
    ASSERT_GT(own_pf, 0.0005);
    ASSERT_LT(own_pf, 0.005);

    // simulated on the extracted netlist with the characterisation deck
    CellSetup setup = test::rail_setup("sky130_fd_sc_hd__inv_1", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"});
    setup.netlist = kSource + "/tests/cases/netlists/sky130_fd_sc_hd__inv_1.spice";
    setup.model_file = (fitted.folder / "models" / "tt.spice").string();
    StateEdgeTable delay_table;
    delay_table.related_pin = "A";
    delay_table.pin = "Y";
    delay_table.input_edge = RiseFall::rise;
    delay_table.output_edge = RiseFall::fall;
    delay_table.label = "A->Y/always/rise";
    Runner runner((fitted.folder / "hand_runs").string(), (fitted.folder / "hand_cache").string(), 2);
    Deck deck = table_deck(setup, delay_table, {{0.6 * ramp_ns, load_pf, 3.0, 0.2}}, "hand_delay");
    auto results = runner.run({deck}, "hand check");
    ASSERT_TRUE(results[0].ran) << results[0].message;
    PointValues values = read_points(results[0].lines, {0}, 3);
    ASSERT_TRUE(values.values.count(0));
    double simulated_ns = values.values[0][0] * 1e9;

    double predicted_ns = closed_form(device_law(fitted.inverter, "nmos"), own_pf);
    double swapped_ns = closed_form(device_law(fitted.inverter, "pmos"), own_pf);
    std::cerr << "closed form " << predicted_ns << " ns, simulated " << simulated_ns << " ns, with the PMOS law "
              << swapped_ns << " ns\n";
    EXPECT_NEAR(predicted_ns, simulated_ns, 0.1 * simulated_ns);
    EXPECT_GT(std::fabs(swapped_ns - simulated_ns), 0.2 * simulated_ns) << "a swapped edge must show";
}

// DEVICE LAWS
namespace {

// Subthreshold parameters that the device laws of one polarity left on an end of their range, each
// named with its cell and device; every law must carry the term and have points judged in log
std::string subthreshold_on_bounds(const Fitted& fitted, const std::string& polarity) {
    std::string found;
    int laws = 0;
    for (const json* document : {&fitted.inverter, &fitted.buffer, &fitted.nand}) {
        for (const auto& device : document->at("device_laws")) {
            if (device.at("polarity") != polarity) continue;
            ++laws;
            std::string where = document->at("cell").get<std::string>() + " " + device.at("gate").get<std::string>() + " " +
                                device.at("top").get<std::string>() + " to " + device.at("bottom").get<std::string>();
            const json& fit = device.at("fit");
            std::cerr << polarity << " " << where << ": subthreshold rms " << fit.at("log_rms_decades").get<double>()
                      << " decades over " << fit.at("log_samples").get<int>() << " points\n";
            EXPECT_GT(device.at("law").at("sub_n").get<double>(), 0) << where;
            EXPECT_GT(fit.at("log_samples").get<int>(), 0) << where;
            for (const auto& name : fit.at("at_bound"))
                if (name.get<std::string>().rfind("sub_", 0) == 0) found += where + ": " + name.get<std::string>() + "\n";
        }
    }
    EXPECT_EQ(laws, 7) << polarity << " laws of inv_1, buf_8 and nand4_2";
    return found;
}

}  // namespace

TEST(DeviceLaws, NmosSubthresholdTermEndsOffItsBounds) {
    EXPECT_EQ(subthreshold_on_bounds(fitted_cells(), "nmos"), "");
}

TEST(DeviceLaws, PmosSubthresholdTermEndsOffItsBounds) {
    EXPECT_EQ(subthreshold_on_bounds(fitted_cells(), "pmos"), "");
}

// BAD INPUT
TEST(FitCommand, MissingOrGarbledArcsFail) {
    fs::path folder = test_folder("fit_bad");
    FitOptions options{(folder / "none.json").string(), kSource + "/config/sky130hd.toml", "tt",
                       (folder / "out" / "csm.json").string(), folder.string(), 1};
    EXPECT_THROW(run_fit(options), InputError);
    write_if_changed((folder / "garbled.json").string(), "{\"cell\": \"sky130_fd_sc_hd__inv_1\", \"arcs\": [");
    options.arcs = (folder / "garbled.json").string();
    EXPECT_THROW(run_fit(options), InputError);
    write_if_changed((folder / "no_netlist.json").string(), "{\"cell\": \"sky130_fd_sc_hd__inv_1\", \"arcs\": []}");
    options.arcs = (folder / "no_netlist.json").string();
    EXPECT_THROW(run_fit(options), InputError);
    EXPECT_FALSE(fs::exists(folder / "out" / "csm.json"));
}
