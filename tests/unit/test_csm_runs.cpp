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
#include "csm/sweeps.h"
#include "csm_sample.h"
#include "logic/cell_logic.h"
#include "netlist/spice_reader.h"
#include "nldm/characterise.h"
#include "nldm/config.h"
#include "spice/deck.h"
#include "spice/measure.h"
#include "spice/runner.h"
#include "util/error.h"
#include "util/files.h"

using namespace stackarc;
using namespace stackarc::csm;
namespace fs = std::filesystem;
using nlohmann::json;

namespace {

const std::string kSource = STACKARC_SOURCE_DIR;
const Bias kBias{1.8, 25};

fs::path scratch(const std::string& name) {
    fs::path folder = fs::temp_directory_path() / ("stackarc_csm_" + name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

// Runs one deck and returns the numbers of its "@point 0 ..." line
std::vector<double> run_point(Runner& runner, const std::string& name, const std::string& text, size_t count) {
    auto results = runner.run({Deck{name, text, {}}}, name);
    EXPECT_TRUE(results[0].ran) << results[0].message;
    PointValues values = read_points(results[0].lines, {0}, count);
    if (!values.values.count(0)) {
        ADD_FAILURE() << name << ": " << (values.failed.count(0) ? values.failed[0] : "no values");
        return std::vector<double>(count, NAN);
    }
    return values.values[0];
}

// Fits inv_1, buf_8 and nand4_2 from the committed extracted netlists into a scratch build folder of this
// process. ctest runs each test in a process of its own, so the fits take a lock and share one deck
// cache, and a second process finds every deck there.
struct Fitted {
    fs::path folder;
    json inverter, buffer, nand;
};

const Fitted& fitted_cells() {
    static Fitted fitted = [] {
        if (!std::getenv("PDK_ROOT")) throw std::runtime_error("PDK_ROOT is not set");
        Fitted result;
        result.folder = scratch("fit_" + std::to_string(getpid()));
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

// WRITTEN EXPRESSIONS AGAINST THE C++ LAW
// ngspice evaluates the B-source text of the law at points on both sides of threshold and VDSAT,
// reversed, with the body effect, with the limit factor (knee above and below 1) and with the
// subthreshold term; it must give the C++ value.
TEST(LawExpression, NgspiceGivesTheSameCurrent) {
    fs::path folder = scratch("law_expression");
    Runner runner((folder / "runs").string(), (folder / "cache").string(), 2);
    Law law = sample_law();
    Law limited = law;
    limited.i_limit = 2e-4;
    limited.k_limit = 3;
    Law soft = limited;  // a knee below 1, as the output inverter of a2bb2o_1 fits
    soft.k_limit = 0.6;
    Law weak = sample_weak_law();
    struct Point {
        double vg, vd, vs;
    };
    const std::vector<Point> points = {{1.8, 1.8, 0},   {0.7, 1.2, 0},   {0.4, 1.8, 0},     {1.5, 0.2, 0},
                                       {1.8, 0.9, 0.4}, {1.2, 0.1, 0.5}, {0.1, 1.3, 0},     {1.8, 1.4, 1.38},
                                       {1.8, 1.36, 1.34}};
    int id = 0;
    for (const Law& candidate : {law, limited, soft, weak}) {
        for (Channel channel : {Channel::n, Channel::p}) {
            for (const auto& point : points) {
                double vg = point.vg, vd = point.vd, vs = point.vs;
                if (channel == Channel::p) vg = 1.8 - vg, vd = 1.8 - vd, vs = 1.8 - vs;
                // the PMOS is mirrored about a supply node, as in a written model
                LawText text = law_text(candidate, channel, kBias, "v(g)", "v(d)", "v(s)", "v(p)", "law");
                std::string deck = "* law expression\nVp p 0 1.8\nVg g 0 " + spice_number(vg) + "\nVd d 0 " + spice_number(vd) +
                                   "\nVs s 0 " + spice_number(vs) + "\n" + text.helpers + "Blaw x 0 I = " + text.current +
                                   "\nRx x 0 1\n.control\nop\nlet value = -v(x)\necho \"@point 0 $&value\"\n.endc\n.end\n";
                double simulated = run_point(runner, "law" + std::to_string(id++), deck, 1)[0];
                double expected = law_current(candidate, channel, kBias, vg, vd, vs);
                EXPECT_NEAR(simulated, expected, 1e-5 * std::fabs(expected) + 1e-15)
                    << (channel == Channel::n ? "nmos" : "pmos") << " vg " << vg << " vd " << vd << " vs " << vs;
            }
        }
    }
}

// The B-source interpolation of a capacitance table equals the C++ bilinear interpolation off the
// grid in both axes, in the last interval of both and beyond the rails, on a table whose corners
// all differ.
TEST(CapacitanceExpression, NgspiceInterpolatesAsTheTable) {
    fs::path folder = scratch("capacitance_expression");
    Runner runner((folder / "runs").string(), (folder / "cache").string(), 2);
    VoltageTable table;
    table.vin = {0.0, 0.9, 1.8};
    table.vout = {0.0, 0.6, 1.2, 1.8};
    table.values = {{1.0, 2.0, 3.0, 5.0}, {2.0, 4.0, 6.0, 6.5}, {3.0, 5.0, 7.0, 11.0}};
    const std::vector<std::pair<double, double>> points = {{0.45, 0.3}, {1.35, 1.5}, {0.2, 1.7}, {1.7, 0.1}, {2.1, -0.2}, {0.9, 0.6}};
    int id = 0;
    for (const auto& [vin, vout] : points) {
        std::string deck = "* capacitance expression\nVa a 0 " + spice_number(vin) + "\nVb b 0 " + spice_number(vout) +
                           "\nBtable x 0 V = " + interpolation_expression(table, "v(a)", "v(b)") +
                           "\nRx x 0 1\n.control\nop\nlet value = v(x)\necho \"@point 0 $&value\"\n.endc\n.end\n";
        double simulated = run_point(runner, "table" + std::to_string(id++), deck, 1)[0];
        // ngspice echoes six digits
        EXPECT_NEAR(simulated, interpolate(table, vin, vout), 1e-5 * interpolate(table, vin, vout)) << "at " << vin << ", " << vout;
    }
    EXPECT_NEAR(interpolate(table, 1.35, 1.5), 7.625, 1e-12);
}

// CAPACITANCE GRID
// The inner nets of a single-source stage are left free in the AC runs, so their charge shows in
// the output's own capacitance. At nand4_2 A with the input high and the output at 0.3 V, holding
// them would hide a large part of it.
TEST(CapacitanceGrid, InnerNetsOfASingleSourceStageStayFree) {
    fs::path folder = scratch("inner_nets");
    Config config = read_config(kSource + "/config/sky130hd.toml");
    std::string netlist = kSource + "/tests/cases/netlists/sky130_fd_sc_hd__nand4_2.spice";
    logic::CellLogic cell = logic::analyse_cell(netlist::read_subcircuit(netlist, "sky130_fd_sc_hd__nand4_2"));
    SweepSetup setup;
    setup.cell = cell.cell;
    setup.corner = config.corner("tt");
    setup.template_dir = kSource + "/templates";
    setup.model_file = write_model_file(config, setup.corner, setup.template_dir, folder.string());
    setup.probe = probe_netlist(read_text(netlist), netlist, cell);
    setup.probe_file = (folder / "probe.spice").string();
    write_if_changed(setup.probe_file, setup.probe.text);

    AcRequest free_nets;
    free_nets.input = "A";
    free_nets.output = "Y";
    free_nets.held = {{"B", 1.8}, {"C", 1.8}, {"D", 1.8}};
    free_nets.points = 7;  // 0.3 V steps
    AcRequest held_nets = free_nets;
    for (const char* net : {"a_471_47#", "a_277_47#", "a_27_47#"}) held_nets.held[net] = 0.0;

    Runner runner((folder / "runs").string(), (folder / "cache").string(), 2);
    auto results = runner.run({stage_ac_deck(setup, free_nets, "free"), stage_ac_deck(setup, held_nets, "held")}, "inner nets");
    ASSERT_TRUE(results[0].ran && results[1].ran);
    CapacitanceGrid free_grid = read_capacitance_grid(results[0].lines, 7, 1.8, {"A", "Y"}, "free");
    CapacitanceGrid held_grid = read_capacitance_grid(results[1].lines, 7, 1.8, {"A", "Y"}, "held");
    double free_ff = free_grid.entry("Y", "Y")[6][1] * 1e15, held_ff = held_grid.entry("Y", "Y")[6][1] * 1e15;
    std::cerr << "C_out,out at 1.8 V in, 0.3 V out: " << free_ff << " fF with the inner nets free, " << held_ff << " fF held\n";
    EXPECT_GT(free_ff, held_ff + 2.0);
}

// The output stage of mux2i_1 with S as its input has the inverter's output a_283_205# as a second
// switching gate. Excited on its own, it gives its couplings to the kept nets (0.158 fF to a_193_47#
// in the extraction). Left free, it followed S through the inverter, whose gain near 0.8 V showed
// as several fF in S's column of the kept nets.
TEST(CapacitanceGrid, SwitchingGateBesideTheInputIsExcited) {
    fs::path folder = scratch("side_gate");
    Config config = read_config(kSource + "/config/sky130hd.toml");
    std::string netlist = kSource + "/tests/cases/netlists/sky130_fd_sc_hd__mux2i_1.spice";
    logic::CellLogic cell = logic::analyse_cell(netlist::read_subcircuit(netlist, "sky130_fd_sc_hd__mux2i_1"));
    SweepSetup setup;
    setup.cell = cell.cell;
    setup.corner = config.corner("tt");
    setup.template_dir = kSource + "/templates";
    setup.model_file = write_model_file(config, setup.corner, setup.template_dir, folder.string());
    setup.probe = probe_netlist(read_text(netlist), netlist, cell);
    setup.probe_file = (folder / "probe.spice").string();
    write_if_changed(setup.probe_file, setup.probe.text);

    AcRequest excited;
    excited.stage = 1;
    excited.input = "S";
    excited.output = "Y";
    excited.kept = {"a_193_47#", "a_204_297#", "a_27_297#", "a_27_47#"};
    excited.gates = {"a_283_205#"};
    excited.kept_on_axis = true;
    excited.output_level = 1.8;
    excited.held = {{"A0", 0.0}, {"A1", 1.8}};
    excited.points = 10;  // 0.2 V steps
    AcRequest free_gate = excited;
    free_gate.gates.clear();

    Runner runner((folder / "runs").string(), (folder / "cache").string(), 2);
    auto results = runner.run({stage_ac_deck(setup, excited, "excited"), stage_ac_deck(setup, free_gate, "free")}, "side gate");
    ASSERT_TRUE(results[0].ran && results[1].ran);
    std::vector<std::string> nodes{"S", "Y", "a_193_47#", "a_204_297#", "a_27_297#", "a_27_47#"};
    CapacitanceGrid free_grid = read_capacitance_grid(results[1].lines, 10, 1.8, nodes, "free");
    nodes.push_back("a_283_205#");
    CapacitanceGrid grid = read_capacitance_grid(results[0].lines, 10, 1.8, nodes, "excited");
    EXPECT_THROW(read_capacitance_grid(results[1].lines, 10, 1.8, nodes, "free"), RunError);

    auto coupling = grid.entry("a_193_47#", "a_283_205#");
    double worst_free = -1e9, worst_excited = -1e9;
    for (size_t i = 0; i < grid.vin.size(); ++i)
        for (size_t j = 0; j < grid.vout.size(); ++j) {
            EXPECT_NEAR(coupling[i][j] * 1e15, -0.158, 0.02) << "at S " << grid.vin[i] << " V, kept nets " << grid.vout[j] << " V";
            for (const char* net : {"a_193_47#", "a_27_297#"}) {
                worst_free = std::max(worst_free, free_grid.entry(net, "S")[i][j] * 1e15);
                worst_excited = std::max(worst_excited, grid.entry(net, "S")[i][j] * 1e15);
            }
        }
    std::cerr << "largest coupling of S into a kept net: " << worst_free << " fF with a_283_205# free, " << worst_excited
              << " fF with it excited\n";
    EXPECT_GT(worst_free, 1.0);
    EXPECT_LT(worst_excited, 0.1);

    AcRequest clash = excited;
    clash.gates = {"a_27_47#"};
    EXPECT_THROW(stage_ac_deck(setup, clash, "clash"), RunError);
}

// ebufn_2's output stage in its kept-net grid with Z at VDD, TE_B falling and A low. X8 and X10
// conduct from Z into a_392_47#, gated by a_27_47#, which the inverter on A drives. Left free,
// a_27_47# follows a_392_47# through the gate capacitance, and the channel current that this
// adds shows as a negative own capacitance of a_392_47#. The model ties that gate to VDD, and so
// does the grid.
TEST(CapacitanceGrid, GateOffTheModelIsHeld) {
    fs::path folder = scratch("held_gate");
    Config config = read_config(kSource + "/config/sky130hd.toml");
    std::string netlist = kSource + "/tests/cases/netlists/sky130_fd_sc_hd__ebufn_2.spice";
    logic::CellLogic cell = logic::analyse_cell(netlist::read_subcircuit(netlist, "sky130_fd_sc_hd__ebufn_2"));
    SweepSetup setup;
    setup.cell = cell.cell;
    setup.corner = config.corner("tt");
    setup.template_dir = kSource + "/templates";
    setup.model_file = write_model_file(config, setup.corner, setup.template_dir, folder.string());
    setup.probe = probe_netlist(read_text(netlist), netlist, cell);
    setup.probe_file = (folder / "probe.spice").string();
    write_if_changed(setup.probe_file, setup.probe.text);

    AcRequest held;
    held.stage = 2;
    held.input = "a_214_47#";
    held.output = "Z";
    held.kept = {"a_320_309#", "a_392_47#"};
    held.gates = {"TE_B"};
    held.kept_on_axis = true;
    held.output_level = 1.8;
    held.held = {{"A", 0.0}, {"TE_B", 1.8}, {"a_27_47#", 1.8}};
    held.points = 7;  // 0.3 V steps
    AcRequest free_gate = held;
    free_gate.held.erase("a_27_47#");

    Runner runner((folder / "runs").string(), (folder / "cache").string(), 2);
    auto results = runner.run({stage_ac_deck(setup, held, "held"), stage_ac_deck(setup, free_gate, "free")}, "held gate");
    ASSERT_TRUE(results[0].ran && results[1].ran);
    std::vector<std::string> nodes{"a_214_47#", "Z", "a_320_309#", "a_392_47#", "TE_B"};
    CapacitanceGrid held_grid = read_capacitance_grid(results[0].lines, 7, 1.8, nodes, "held");
    CapacitanceGrid free_grid = read_capacitance_grid(results[1].lines, 7, 1.8, nodes, "free");
    // a_214_47# at 0 V, the kept nets at 0.3 V
    double held_ff = held_grid.entry("a_392_47#", "a_392_47#")[0][1] * 1e15;
    double free_ff = free_grid.entry("a_392_47#", "a_392_47#")[0][1] * 1e15;
    std::cerr << "own capacitance of a_392_47#: " << held_ff << " fF with a_27_47# held, " << free_ff << " fF free\n";
    EXPECT_LT(free_ff, -1.0);
    EXPECT_GT(held_ff, 2.0);
    EXPECT_LT(held_ff, 5.0);
}

// The enable model of ebufn_2 with A low, as fit wrote it, starts with Z held at VDD by .ic and
// a_392_47# where the netlist rests it, one threshold below. Without the floor on its node between
// stages, every stepping method fails and the pseudo-transient operating point leaves Z away from
// VDD (near 0 V in the playback decks, 2.13 V in this one).
TEST(FittedModels, EnableModelStartsAtTheOtherRail) {
    fs::path folder = scratch("enable_start");
    Runner runner((folder / "runs").string(), (folder / "cache").string(), 2);
    std::string model = read_text(kSource + "/tests/cases/csm/ebufn_2/enable_fall_model.sp");
    std::string floor = "Rfloor_s1 s1 vgnd 1e+15\n";
    ASSERT_NE(model.find(floor), std::string::npos);
    std::string without = model;
    without.erase(without.find(floor), floor.size());
    write_if_changed((folder / "with.sp").string(), model);
    write_if_changed((folder / "without.sp").string(), without);

    Config config = read_config(kSource + "/config/sky130hd.toml");
    std::string models = write_model_file(config, config.corner("tt"), kSource + "/templates", folder.string());
    std::string netlist = "* netlist start\n.include " + models + "\n.include " + kSource +
                          "/tests/cases/netlists/sky130_fd_sc_hd__ebufn_2.spice\n.temp 25\nVpwr vpwr 0 1.8\nVte te 0 1.8\n"
                          "Xc 0 te 0 0 vpwr vpwr z sky130_fd_sc_hd__ebufn_2\n.ic v(z)=1.8\n.control\ntran 1p 2p\n"
                          "let z = v(z)[0]\nlet inner = v(xc.a_392_47#)[0]\necho \"@point 0 $&z $&inner\"\n.endc\n.end\n";
    auto deck = [](const std::string& file) {
        return "* model start\n.include " + file + "\nVpwr vpwr 0 1.8\nVte te 0 1.8\n"
               "Xm te z vpwr 0 sky130_fd_sc_hd__ebufn_2__csm__TE_B__Z__s0__fall\n.ic v(z)=1.8\n.control\ntran 1p 2p\n"
               "let z = v(z)[0]\nlet inner = v(xm.k1_1)[0]\necho \"@point 0 $&z $&inner\"\n.endc\n.end\n";
    };
    auto reference = run_point(runner, "netlist", netlist, 2);
    auto with = run_point(runner, "with", deck((folder / "with.sp").string()), 2);
    auto planted = run_point(runner, "without", deck((folder / "without.sp").string()), 2);
    std::cerr << "Z and a_392_47# at the start: netlist " << reference[0] << " and " << reference[1] << " V, model " << with[0]
              << " and " << with[1] << " V, model without the floor " << planted[0] << " and " << planted[1] << " V\n";
    EXPECT_NEAR(reference[0], 1.8, 0.01);
    EXPECT_NEAR(with[0], 1.8, 0.01);
    EXPECT_NEAR(with[1], reference[1], 0.02);
    EXPECT_GT(std::fabs(planted[0] - 1.8), 0.1);
}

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

// The leakage curve of a kept net in ngspice equals linear interpolation off its points and in its
// last interval, and holds its end values beyond them
TEST(CurveExpression, NgspiceInterpolatesAsTheCurve) {
    fs::path folder = scratch("curve_expression");
    Runner runner((folder / "runs").string(), (folder / "cache").string(), 2);
    const std::vector<double> volts = {0.0, 0.6, 1.2, 1.8}, current = {1.0, 3.0, 4.0, 9.0};
    const std::vector<std::pair<double, double>> points = {{0.3, 2.0}, {1.5, 6.5}, {1.7, 49.0 / 6}, {2.2, 9.0}, {-0.3, 1.0}};
    int id = 0;
    for (const auto& [x, expected] : points) {
        std::string deck = "* curve expression\nVa a 0 " + spice_number(x) + "\nBcurve y 0 V = " +
                           curve_expression(volts, current, "v(a)") + "\nRy y 0 1\n.control\nop\nlet value = v(y)\n" +
                           "echo \"@point 0 $&value\"\n.endc\n.end\n";
        EXPECT_NEAR(run_point(runner, "curve" + std::to_string(id++), deck, 1)[0], expected, 1e-5 * expected) << "at " << x;
    }
    EXPECT_THROW(curve_expression({0.0, 1.8}, {1.0}, "v(a)"), RunError);
    EXPECT_THROW(curve_expression({0.0, 0.0}, {1.0, 2.0}, "v(a)"), RunError);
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
    Config config = read_config(kSource + "/config/sky130hd.toml");
    CellSetup setup;
    setup.cell = "sky130_fd_sc_hd__inv_1";
    setup.netlist = kSource + "/tests/cases/netlists/sky130_fd_sc_hd__inv_1.spice";
    setup.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
    setup.power = "VPWR";
    setup.ground = "VGND";
    setup.nwell = "VPB";
    setup.pwell = "VNB";
    setup.template_dir = kSource + "/templates";
    setup.corner = config.corner("tt");
    setup.model_file = (fitted.folder / "models" / "tt.spice").string();
    StateEdgeTable series;
    series.related_pin = "A";
    series.pin = "Y";
    series.input_edge = "rise";
    series.output_edge = "fall";
    series.label = "A->Y/always/rise";
    Runner runner((fitted.folder / "hand_runs").string(), (fitted.folder / "hand_cache").string(), 2);
    Deck deck = table_deck(setup, series, {{0.6 * ramp_ns, load_pf, 3.0, 0.2}}, "hand_delay");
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

// BAD INPUT
TEST(FitCommand, MissingOrGarbledArcsFail) {
    fs::path folder = scratch("fit_bad");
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
