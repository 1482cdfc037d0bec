#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <set>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "commands.h"
#include "csm/fit_stages.h"
#include "csm/form.h"
#include "csm/sweeps.h"
#include "csm_fixtures.h"
#include "csm_sample.h"
#include "util/error.h"
#include "util/files.h"

using namespace stackarc;
using namespace stackarc::csm;
namespace fs = std::filesystem;
using nlohmann::json;

namespace {

// The arcs that recognise finds in a committed netlist, in a folder of the running test
json recognised_arcs(const std::string& cell, std::string& arcs_file) {
    fs::path folder = test_folder("arcs_" + cell);
    std::string name = "sky130_fd_sc_hd__" + cell;
    arcs_file = (folder / "arcs.json").string();
    if (run_recognise({cell_path(cell), name, arcs_file}) != 0) throw std::runtime_error("recognise failed");
    return read_json_file(arcs_file, "arcs file");
}

// A context of the cell at 1.8 V and 25 C with no model planned and no deck run
FitContext cell_context(const std::string& cell, const std::string& arcs_file) {
    FitContext context;
    context.cell_name = "sky130_fd_sc_hd__" + cell;
    context.netlist_path = cell_path(cell);
    context.arcs_file = arcs_file;
    context.corner.name = "tt";
    context.corner.vdd = 1.8;
    context.corner.temp = 25;
    context.bias = kBias;
    context.subcircuit = netlist::read_subcircuit(context.netlist_path, context.cell_name);
    context.cell = logic::analyse_cell(context.subcircuit);
    return context;
}

FitContext planned(const std::string& cell) {
    std::string arcs_file;
    json arcs = recognised_arcs(cell, arcs_file);
    FitContext context = cell_context(cell, arcs_file);
    plan_models(context, arcs);
    return context;
}

size_t model_index(const FitContext& context, const std::string& related, const std::string& timing_type,
                   const std::string& input_edge) {
    for (size_t k = 0; k < context.models.size(); ++k) {
        const ArcModel& model = context.models[k].model;
        if (model.related_pin == related && name(model.timing_type) == timing_type && name(model.input_edge) == input_edge) return k;
    }
    throw std::runtime_error("no model of " + related + " " + timing_type + " " + input_edge);
}

// The context with one model left, so that a stage runs on it alone
FitContext with_model(const std::string& cell, const std::string& related, const std::string& input_edge) {
    FitContext context = planned(cell);
    Pending entry = context.models.at(model_index(context, related, "combinational", input_edge));
    context.models = {entry};
    return context;
}

// 1 fF on every entry of every grid of the models
void fill_grids(FitContext& context) {
    for (const auto& entry : context.models)
        for (size_t l = 0; l < entry.links.size(); ++l)
            for (const auto& key : capacitance_keys(context, entry, l)) {
                CapacitanceGrid grid;
                grid.vin = grid.vout = {0.0, 1.8};
                grid.nodes = {key.sweep.input, key.sweep.output};
                grid.nodes.insert(grid.nodes.end(), key.kept.begin(), key.kept.end());
                grid.nodes.insert(grid.nodes.end(), key.gates.begin(), key.gates.end());
                size_t count = grid.nodes.size();
                std::vector<std::vector<double>> flat(2, std::vector<double>(2, 1e-15));
                grid.values.assign(count, std::vector<std::vector<std::vector<double>>>(count, flat));
                context.grids[key] = grid;
            }
}

// Device laws of the sample law and leakage sweeps of a few pA on every kept net, every one read
void fill_chain_inputs(FitContext& context) {
    plan_devices(context);
    size_t devices = context.devices.entries.size();
    context.devices.points.assign(devices, {});
    context.devices.failure.assign(devices, "");
    context.devices.laws.assign(devices, FittedLaw{sample_law(), {}, 0, false, {}});
    context.devices.two_point_n.assign(devices, 0);
    plan_leakage(context);
    LeakSweeps& leak = context.leak;
    leak.sweeps.assign(leak.requests.size(), {});
    leak.failure.assign(leak.requests.size(), "");
    for (size_t r = 0; r < leak.requests.size(); ++r) {
        leak.sweeps[r].volts = {0.0, 0.9, 1.8};
        leak.sweeps[r].current.assign(leak.requests[r].kept.size(), {0.0, 1e-12, 2e-12});
    }
}

bool written(const FitOutputs& outputs, const std::string& name) {
    return outputs.subcircuits.find(".subckt " + name + " ") != std::string::npos;
}

// The failure that fit_outputs lists for a model, or null
json listed_failure(const FitOutputs& outputs, const std::string& kind, const std::string& name) {
    for (const auto& failure : outputs.document.at("failures"))
        if (failure.contains(kind) && failure.at(kind) == name) return failure;
    return nullptr;
}

}  // namespace

// MODELS AND THEIR FORMS
// nand4_2 has four arcs of one state and two edges each. A at the top of the stack switches a single
// source, and D at its bottom a chain that keeps the three inner nets of the stage.
TEST(FitStages, ModelsTakeTheFormOfTheirStages) {
    FitContext context = planned("nand4_2");
    ASSERT_EQ(context.models.size(), 8u);
    const Pending& single = context.models[model_index(context, "A", "combinational", "rise")];
    EXPECT_EQ(single.model.name, "sky130_fd_sc_hd__nand4_2__csm__A__Y__s0__rise");
    EXPECT_EQ(single.model.status, "fitted");
    ASSERT_EQ(single.links.size(), 1u);
    EXPECT_EQ(single.model.stages[0].form, ModelForm::single);
    EXPECT_TRUE(single.links[0].kept.empty());
    EXPECT_EQ(single.links[0].key.held, (std::map<std::string, double>{{"B", 1.8}, {"C", 1.8}, {"D", 1.8}}));

    for (const char* edge : {"rise", "fall"}) {
        const Pending& chain = context.models[model_index(context, "D", "combinational", edge)];
        EXPECT_EQ(chain.model.stages[0].form, ModelForm::chain) << edge;
        EXPECT_EQ(chain.model.stages[0].kept.size(), 3u) << edge;
        EXPECT_EQ(chain.links[0].kept, chain.model.stages[0].kept) << edge;
        // D rising turns on the NMOS stack from its far end, D falling its own PMOS beside the output
        EXPECT_EQ(chain.model.model_class, edge == std::string("rise") ? "chain/2+" : "chain/1") << edge;
    }
}

TEST(FitStages, ModelsOfAGarbledArcsFileFail) {
    std::string arcs_file;
    json arcs = recognised_arcs("nand4_2", arcs_file);
    json far_stage = arcs;
    far_stage["arcs"][0]["states"][0]["edges"][0]["chain"][0]["stage"] = 1;  // nand4_2 has stage 0 alone
    FitContext context = cell_context("nand4_2", arcs_file);
    EXPECT_THROW(plan_models(context, far_stage), InputError);
    json no_type = arcs;
    no_type["arcs"][1].erase("timing_type");
    context = cell_context("nand4_2", arcs_file);
    EXPECT_THROW(plan_models(context, no_type), InputError);
    json no_edge = arcs;
    no_edge["arcs"][0]["states"][0]["edges"][1].erase("input");
    context = cell_context("nand4_2", arcs_file);
    EXPECT_THROW(plan_models(context, no_edge), InputError);
}

// STAGE SWEEPS
// Every link of a combinational arc is swept once, chain links too; a three-state arc sweeps its
// single-source links only
TEST(FitStages, SweepKeysOfThreeStateArcsTakeSingleLinksOnly) {
    FitContext nand = planned("nand4_2");
    auto keys = stage_sweep_keys(nand);
    EXPECT_EQ(keys.size(), 4u);  // the two edges of an input share a sweep
    EXPECT_EQ(std::set<SweepKey>(keys.begin(), keys.end()).size(), keys.size());

    FitContext ebufn = planned("ebufn_2");
    keys = stage_sweep_keys(ebufn);
    std::set<SweepKey> swept(keys.begin(), keys.end());
    EXPECT_EQ(swept.size(), keys.size());
    int chains_left_out = 0;
    for (const auto& entry : ebufn.models)
        for (size_t l = 0; l < entry.links.size(); ++l) {
            bool wanted = entry.model.timing_type == TimingType::combinational || entry.model.stages[l].form == ModelForm::single;
            if (wanted) EXPECT_TRUE(swept.count(entry.links[l].key)) << entry.model.name << " link " << l;
            else chains_left_out += !swept.count(entry.links[l].key);
        }
    EXPECT_GT(chains_left_out, 0);
}

// CAPACITANCE GRIDS
// A chain link's second grid puts the output at its level before the edge, which differs between
// the two edges; a disable edge's output sits at VDD/2
TEST(FitStages, ChainLinksTakeASecondGridOverTheirKeptNets) {
    FitContext nand = planned("nand4_2");
    auto single = capacitance_keys(nand, nand.models[model_index(nand, "A", "combinational", "rise")], 0);
    ASSERT_EQ(single.size(), 1u);
    EXPECT_FALSE(single[0].kept_on_axis);
    EXPECT_TRUE(single[0].kept.empty());

    auto rise = capacitance_keys(nand, nand.models[model_index(nand, "D", "combinational", "rise")], 0);
    auto fall = capacitance_keys(nand, nand.models[model_index(nand, "D", "combinational", "fall")], 0);
    ASSERT_EQ(rise.size(), 2u);
    ASSERT_EQ(fall.size(), 2u);
    EXPECT_FALSE(rise[0].kept_on_axis);
    EXPECT_TRUE(rise[1].kept_on_axis);
    EXPECT_EQ(rise[1].kept.size(), 3u);
    EXPECT_DOUBLE_EQ(rise[1].output_level, 1.8);  // Y high while D is low
    EXPECT_DOUBLE_EQ(fall[1].output_level, 0.0);

    FitContext ebufn = planned("ebufn_2");
    int held = 0;
    for (const auto& entry : ebufn.models) {
        if (entry.model.timing_type != TimingType::three_state_disable) continue;
        for (size_t l = 0; l < entry.links.size(); ++l) {
            auto keys = capacitance_keys(ebufn, entry, l);
            if (keys.size() < 2 || !output_held(entry.model.timing_type, entry.links[l].output, entry.model.pin)) continue;
            EXPECT_DOUBLE_EQ(keys[1].output_level, 0.9) << entry.model.name;
            ++held;
        }
    }
    EXPECT_GT(held, 0);
}

// LEAKAGE OF KEPT NETS
// nand4_2's kept nets share one sweep with every input at 0. In a2bb2o_1's AOI, B1 gates a PMOS to
// VPWR and an NMOS to VGND from different kept nets, so those nets take separate sweeps.
TEST(FitStages, LeakageSweepsHoldEveryRailDeviceOff) {
    FitContext nand = planned("nand4_2");
    plan_leakage(nand);
    ASSERT_EQ(nand.leak.requests.size(), 1u);
    for (const auto& [net, level] : nand.leak.requests[0].held) EXPECT_DOUBLE_EQ(level, 0.0) << net;
    ASSERT_EQ(nand.leak.index.size(), 1u);
    EXPECT_EQ(nand.leak.index.begin()->second, (std::vector<size_t>{0, 0, 0}));

    FitContext aoi = planned("a2bb2o_1");
    plan_leakage(aoi);
    std::set<double> b1_levels;
    for (const auto& request : aoi.leak.requests)
        if (request.held.count("B1")) b1_levels.insert(request.held.at("B1"));
    EXPECT_EQ(b1_levels, (std::set<double>{0.0, 1.8}));
    for (const auto& [key, request_of] : aoi.leak.index) {
        ASSERT_EQ(request_of.size(), key.kept.size());
        for (size_t request : request_of) EXPECT_LT(request, aoi.leak.requests.size());
    }
}

// DEVICE SWEEPS
// nand4_2's four NMOS in series and four PMOS in parallel: each group once, its position counted
// from the output, the bottom stepped from its rail and the other gates holding its network off
TEST(FitStages, EachDeviceGroupIsSweptOnce) {
    FitContext nand = planned("nand4_2");
    plan_devices(nand);
    const auto& entries = nand.devices.entries;
    ASSERT_EQ(entries.size(), 8u);
    std::set<int> groups;
    std::multiset<int> nmos_positions;
    for (const auto& entry : entries) {
        groups.insert(entry.group);
        bool nmos = entry.request.polarity == netlist::Polarity::nmos;
        if (nmos) nmos_positions.insert(entry.position);
        else EXPECT_EQ(entry.position, 1);
        EXPECT_EQ(entry.request.bottom_levels.front(), nmos ? 0.0 : 1.8);
        EXPECT_NEAR(entry.request.bottom_levels.back(), nmos ? 1.5 : 0.3, 1e-12);
        EXPECT_EQ(entry.request.held.size(), 3u);
        for (const auto& [gate, level] : entry.request.held) EXPECT_EQ(level, nmos ? 0.0 : 1.8) << gate;
    }
    EXPECT_EQ(groups.size(), 8u);
    EXPECT_EQ(nmos_positions, (std::multiset<int>{1, 2, 3, 4}));
}

// FITS
// A compound law whose stage sweep failed takes that failure, and the write lists it
TEST(FitStages, CompoundOfAFailedSweepFails) {
    FitContext nand = planned("nand4_2");
    for (const auto& key : stage_sweep_keys(nand)) nand.sweep_failure[key] = "ngspice stopped";
    fit_compounds(nand, 2);
    ASSERT_EQ(nand.compounds.size(), 4u);
    for (const auto& compound : nand.compounds) {
        EXPECT_EQ(compound.failure, "stage sweep failed: ngspice stopped") << compound.switching_input;
        EXPECT_GE(compound.depth, 2);
    }
    nand.models.clear();
    FitOutputs outputs = fit_outputs(nand);
    EXPECT_EQ(outputs.document.at("failures").size(), 4u);
    EXPECT_FALSE(listed_failure(outputs, "compound", "D").is_null());
}

// A device whose sweep failed is not fitted; the chain that needs it fails with its name, and both
// are listed, the model before the device
TEST(FitStages, FailedDeviceSweepFailsTheChain) {
    FitContext context = with_model("nand4_2", "D", "rise");
    fill_grids(context);
    fill_chain_inputs(context);
    for (auto& failure : context.devices.failure) failure = "no output";
    fit_device_laws(context, 2);
    for (const auto& failure : context.devices.failure) EXPECT_EQ(failure, "no output");
    build_models(context, 1);
    const ArcModel& model = context.models[0].model;
    EXPECT_EQ(model.status, "failed");
    EXPECT_EQ(model.reason.rfind("device law of ", 0), 0u) << model.reason;
    EXPECT_NE(model.reason.find(" failed: no output"), std::string::npos) << model.reason;

    FitOutputs outputs = fit_outputs(context);
    EXPECT_FALSE(written(outputs, model.name));
    const json& failures = outputs.document.at("failures");
    ASSERT_EQ(failures.size(), 1 + context.devices.entries.size());
    EXPECT_EQ(failures[0].at("model"), model.name);
    EXPECT_TRUE(failures[1].contains("device"));
}

// MODELS
// A single-source model whose stage sweep failed fails with that reason and is not written
TEST(FitStages, FailedStageSweepFailsTheModel) {
    FitContext context = with_model("nand4_2", "A", "rise");
    fill_grids(context);
    context.sweep_failure[context.models[0].links[0].key] = "ngspice stopped";
    build_models(context, 1);
    const ArcModel& model = context.models[0].model;
    EXPECT_EQ(model.status, "failed");
    EXPECT_EQ(model.reason, "stage sweep failed: ngspice stopped");

    FitOutputs outputs = fit_outputs(context);
    EXPECT_EQ(outputs.failed, 1);
    EXPECT_EQ(outputs.fitted, 0);
    EXPECT_FALSE(written(outputs, model.name));
    EXPECT_EQ(outputs.document.at("models")[0].at("status"), "failed");
    json listed = listed_failure(outputs, "model", model.name);
    ASSERT_FALSE(listed.is_null());
    EXPECT_EQ(listed.at("reason"), "stage sweep failed: ngspice stopped");
}

// A failed grid fails the model, whether it is the input and output grid of a single source or
// the kept-net grid of a chain
TEST(FitStages, FailedCapacitanceGridFailsTheModel) {
    for (const char* related : {"A", "D"}) {
        FitContext context = with_model("nand4_2", related, "rise");
        fill_grids(context);
        fill_chain_inputs(context);
        auto keys = capacitance_keys(context, context.models[0], 0);
        context.grid_failure[keys.back()] = "missing excitation";
        build_models(context, 1);
        const ArcModel& model = context.models[0].model;
        EXPECT_EQ(model.status, "failed") << related;
        EXPECT_EQ(model.reason, "capacitance grid failed: missing excitation") << related;
        FitOutputs outputs = fit_outputs(context);
        EXPECT_FALSE(written(outputs, model.name)) << related;
        EXPECT_FALSE(listed_failure(outputs, "model", model.name).is_null()) << related;
    }
}

// A chain whose leakage sweep failed fails; with every sweep read it is written
TEST(FitStages, FailedLeakageSweepFailsTheModel) {
    FitContext context = with_model("nand4_2", "D", "rise");
    fill_grids(context);
    fill_chain_inputs(context);
    FitContext good = context;
    ASSERT_FALSE(context.leak.failure.empty());
    context.leak.failure.back() = "too few levels";
    build_models(context, 1);
    const ArcModel& model = context.models[0].model;
    EXPECT_EQ(model.status, "failed");
    EXPECT_EQ(model.reason, "leakage sweep failed: too few levels");
    FitOutputs outputs = fit_outputs(context);
    EXPECT_FALSE(written(outputs, model.name));
    EXPECT_FALSE(listed_failure(outputs, "model", model.name).is_null());

    build_models(good, 1);
    EXPECT_EQ(good.models[0].model.status, "fitted") << good.models[0].model.reason;
    EXPECT_EQ(good.models[0].model.stages[0].leak.size(), 3u);
    FitOutputs written_outputs = fit_outputs(good);
    EXPECT_EQ(written_outputs.fitted, 1);
    EXPECT_TRUE(written(written_outputs, model.name));
    EXPECT_TRUE(written_outputs.document.at("failures").empty());
}

// STAGE SWEEPS IN NGSPICE
// A deck that ngspice cannot run, here for want of the kit's models, is kept in the failed folder
// and listed, and its key takes the failure, which the model then takes as its reason
TEST(FitStages, FailedStageSweepDeckIsKeptAndListed) {
    FitContext context = with_model("nand4_2", "A", "rise");
    fs::path folder = test_folder("stages_runs");
    SweepSetup& setup = context.setup;
    setup.cell = context.cell_name;
    setup.corner = context.corner;
    setup.template_dir = kSource + "/templates";
    setup.model_file = (folder / "no_models.spice").string();
    write_if_changed(setup.model_file, "* no models\n");
    setup.probe = probe_netlist(read_text(context.netlist_path), context.netlist_path, context.cell);
    setup.probe_file = (folder / "probe.spice").string();
    write_if_changed(setup.probe_file, setup.probe.text);
    context.failed_dir = folder / "failed_csm";

    Runner runner((folder / "runs").string(), (folder / "cache").string(), 1);
    run_stage_sweeps(context, runner);
    const SweepKey& key = context.models[0].links[0].key;
    EXPECT_TRUE(context.sweeps.empty());
    ASSERT_EQ(context.sweep_failure.size(), 1u);
    ASSERT_TRUE(context.sweep_failure.count(key));
    ASSERT_EQ(context.failures.size(), 1u);
    EXPECT_EQ(context.failures[0].at("run"), "stage0_dc0");
    EXPECT_EQ(context.failures[0].at("reason"), context.sweep_failure.at(key));
    EXPECT_TRUE(fs::exists(folder / "failed_csm" / "stage0_dc0"));

    fill_grids(context);
    build_models(context, 1);
    EXPECT_EQ(context.models[0].model.status, "failed");
    EXPECT_EQ(context.models[0].model.reason, "stage sweep failed: " + context.sweep_failure.at(key));
}
