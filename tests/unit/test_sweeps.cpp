#include <gtest/gtest.h>

#include <algorithm>
#include <iostream>

#include "csm/sweeps.h"
#include "csm_fixtures.h"
#include "logic/cell_logic.h"
#include "netlist/spice_reader.h"
#include "nldm/config.h"
#include "spice/runner.h"
#include "util/error.h"
#include "util/files.h"

using namespace stackarc;
using namespace stackarc::csm;
namespace fs = std::filesystem;

// PROBE NETLIST
TEST(ProbeNetlist, SplitsStageRailsAndExposesInnerNets) {
    logic::CellLogic cell = sample_cell("buf_8");
    ProbeNetlist probe = probe_netlist(read_text(cell_path("buf_8")), cell_path("buf_8"), cell);
    for (const char* port : {"VPWR_S0", "VGND_S0", "VPWR_S1", "VGND_S1", "a_27_47#"})
        EXPECT_NE(std::find(probe.ports.begin(), probe.ports.end(), port), probe.ports.end()) << port;
    EXPECT_EQ(probe.node_of("VPB"), "vpwr");
    EXPECT_EQ(probe.node_of("VNB"), "vgnd");
    EXPECT_EQ(probe.stage_ground(1), "vgnd_s1");
    EXPECT_THROW(probe.node_of("nonet"), RunError);
    // no FET keeps the shared rails on a channel end, and the capacitors keep them
    for (const auto& line : {std::string(" VGND VNB sky130"), std::string(" VPWR VPB sky130")})
        EXPECT_EQ(probe.text.find(line), std::string::npos) << line;
}

TEST(ProbeNetlist, MissingCellAndForeignCardsFail) {
    logic::CellLogic cell = sample_cell("inv_1");
    std::string text = read_text(cell_path("inv_1"));
    std::string renamed = text;
    renamed.replace(renamed.find(".subckt sky130_fd_sc_hd__inv_1"), 30, ".subckt sky130_fd_sc_hd__inv_9");
    EXPECT_THROW(probe_netlist(renamed, "renamed.spice", cell), InputError);
    std::string resistor = text;
    resistor.replace(resistor.find("C0 Y A"), 6, "R0 Y A");
    EXPECT_THROW(probe_netlist(resistor, "resistor.spice", cell), InputError);
}

// SWEEP READERS
TEST(SweepReaders, StageSweepNeedsEveryPointOnItsGrid) {
    std::vector<std::string> lines;
    int k = 0;
    for (int j = 0; j < 3; ++j)
        for (int i = 0; i < 3; ++i, ++k)
            lines.push_back("@dc " + std::to_string(k) + " " + std::to_string(0.9 * i) + " " + std::to_string(0.9 * j) + " 1e-4 2e-5");
    StageSweep sweep = read_stage_sweep(lines, 3, 1.8, "good");
    EXPECT_DOUBLE_EQ(sweep.pulldown[2][1], 1e-4);
    EXPECT_DOUBLE_EQ(sweep.vout[2], 1.8);

    auto missing = lines;
    missing.pop_back();
    EXPECT_THROW(read_stage_sweep(missing, 3, 1.8, "missing"), RunError);
    auto garbled = lines;
    garbled[4] = "@dc 4 0.9 0.9 1e-4 nan";
    EXPECT_THROW(read_stage_sweep(garbled, 3, 1.8, "garbled"), RunError);
    auto short_line = lines;
    short_line[4] = "@dc 4 0.9 0.9 1e-4";
    EXPECT_THROW(read_stage_sweep(short_line, 3, 1.8, "short"), RunError);
    auto shifted = lines;
    shifted[4] = "@dc 4 0.8 0.9 1e-4 2e-5";
    EXPECT_THROW(read_stage_sweep(shifted, 3, 1.8, "shifted"), RunError);
    auto twice = lines;
    twice.push_back(lines[0]);
    EXPECT_THROW(read_stage_sweep(twice, 3, 1.8, "twice"), RunError);
    EXPECT_THROW(read_stage_sweep({}, 3, 1.8, "empty"), RunError);
}

TEST(SweepReaders, CapacitanceGridNeedsEveryExcitation) {
    std::vector<std::string> lines;
    for (int k = 0; k < 4; ++k) {
        std::string volts = std::to_string(1.8 * (k % 2)) + " " + std::to_string(1.8 * (k / 2));
        lines.push_back("@ac0 " + std::to_string(k) + " " + volts + " 2e-15 -7e-16");
        lines.push_back("@ac1 " + std::to_string(k) + " " + volts + " -3e-16 1.3e-15");
    }
    CapacitanceGrid grid = read_capacitance_grid(lines, 2, 1.8, {"A", "Y"}, "good");
    EXPECT_DOUBLE_EQ(grid.entry("Y", "A")[1][1], -7e-16);
    EXPECT_DOUBLE_EQ(grid.entry("Y", "Y")[0][1], 1.3e-15);
    EXPECT_THROW(grid.entry("Y", "n1"), RunError);
    auto half = lines;
    half.pop_back();
    EXPECT_THROW(read_capacitance_grid(half, 2, 1.8, {"A", "Y"}, "half"), RunError);
    auto garbled = lines;
    garbled[0] = "@ac0 0 0 0 2e-15 x";
    EXPECT_THROW(read_capacitance_grid(garbled, 2, 1.8, {"A", "Y"}, "garbled"), RunError);
    // a chain stage whose kept net was not excited in the AC runs: its rows and column are missing
    EXPECT_THROW(read_capacitance_grid(lines, 2, 1.8, {"A", "Y", "n1"}, "no kept net"), RunError);
    // and a grid read for fewer nodes than the deck excited
    auto extra = lines;
    extra.push_back("@ac2 0 0 0 1e-16 1e-16");
    EXPECT_THROW(read_capacitance_grid(extra, 2, 1.8, {"A", "Y"}, "extra"), RunError);
}

TEST(SweepReaders, LeakSweepNeedsEveryLevel) {
    std::vector<std::string> lines{"@leak 0 0 0 0", "@leak 1 0.9 1e-12 2e-12", "@leak 2 1.8 2e-12 4e-12"};
    LeakSweep sweep = read_leak_sweep(lines, 3, 1.8, 2, "good");
    EXPECT_DOUBLE_EQ(sweep.current[1][2], 4e-12);
    EXPECT_DOUBLE_EQ(sweep.volts[1], 0.9);
    auto missing = lines;
    missing.pop_back();
    EXPECT_THROW(read_leak_sweep(missing, 3, 1.8, 2, "missing"), RunError);
    auto garbled = lines;
    garbled[1] = "@leak 1 0.9 1e-12 nan";
    EXPECT_THROW(read_leak_sweep(garbled, 3, 1.8, 2, "garbled"), RunError);
    auto shifted = lines;
    shifted[1] = "@leak 1 0.8 1e-12 2e-12";
    EXPECT_THROW(read_leak_sweep(shifted, 3, 1.8, 2, "shifted"), RunError);
    EXPECT_THROW(read_leak_sweep(lines, 3, 1.8, 3, "too few nets"), RunError);
}

// The message names the run, then the level read from it, then the level of the axis
TEST(SweepReaders, OffAxisLeakLevelNamesRunFoundAndExpected) {
    auto message = [](const std::vector<std::string>& lines, const std::string& source) {
        try {
            read_leak_sweep(lines, 3, 1.8, 2, source);
        } catch (const RunError& error) {
            return std::string(error.what());
        }
        return std::string("no error");
    };
    std::vector<std::string> low{"@leak 0 0 0 0", "@leak 1 0.8 1e-12 2e-12", "@leak 2 1.8 2e-12 4e-12"};
    EXPECT_EQ(message(low, "stage1_leak0"), "stage1_leak0: level 0.8 V where the grid has 0.9 V");
    std::vector<std::string> high{"@leak 0 0 0 0", "@leak 1 0.9 1e-12 2e-12", "@leak 2 1.85 2e-12 4e-12"};
    EXPECT_EQ(message(high, "stage2_leak3"), "stage2_leak3: level 1.85 V where the grid has 1.8 V");
}

TEST(SweepReaders, DeviceSweepChecksItsBottomLevels) {
    DeviceRequest request;
    request.points = 2;
    request.bottom_levels = {0.0, 0.3};
    std::vector<std::string> lines;
    for (int k = 0; k < 8; ++k)
        lines.push_back("@dev " + std::to_string(k) + " 1.8 1.8 " + (k < 4 ? "0" : "0.3") + " 1e-4");
    EXPECT_EQ(read_device_sweep(lines, request, "good").size(), 8u);
    auto wrong = lines;
    wrong[5] = "@dev 5 1.8 1.8 0.6 1e-4";
    EXPECT_THROW(read_device_sweep(wrong, request, "wrong"), RunError);
    wrong = lines;
    wrong.erase(wrong.begin() + 2);
    EXPECT_THROW(read_device_sweep(wrong, request, "short"), RunError);
}

// CAPACITANCE GRID
// The inner nets of a single-source stage are left free in the AC runs, so their charge shows in
// the output's own capacitance. At nand4_2 A with the input high and the output at 0.3 V, holding
// them would hide a large part of it.
TEST(CapacitanceGrid, InnerNetsOfASingleSourceStageStayFree) {
    fs::path folder = test_folder("inner_nets");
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
    fs::path folder = test_folder("side_gate");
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
    fs::path folder = test_folder("held_gate");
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
