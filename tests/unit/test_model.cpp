#include <gtest/gtest.h>

#include <algorithm>

#include "csm/model.h"
#include "csm/playback_config.h"
#include "csm_fixtures.h"
#include "csm_sample.h"
#include "nldm/config.h"
#include "spice/thresholds.h"
#include "util/error.h"
#include "util/files.h"

using namespace stackarc;
using namespace stackarc::csm;
namespace fs = std::filesystem;
using nlohmann::json;

// MODEL NAMES AND CLASSES
TEST(ModelClass, FormAndPosition) {
    StageModel near_single, far_single, chain;
    near_single.form = far_single.form = ModelForm::single;
    near_single.position = 1;
    far_single.position = 3;
    chain.form = ModelForm::chain;
    chain.position = 1;
    EXPECT_EQ(model_class({near_single}), "single/1");
    EXPECT_EQ(model_class({near_single, far_single}), "single/2+");
    EXPECT_EQ(model_class({near_single, chain}), "chain/1");
    EXPECT_EQ(model_key("sky130_fd_sc_hd__nand4_2", "B", "Y", "", RiseFall::rise), "csm:sky130_fd_sc_hd__nand4_2/B->Y/always/rise");
    EXPECT_EQ(model_key("c", "S", "Y", "A0&!A1", RiseFall::fall), "csm:c/S->Y/A0&!A1/fall");
}

TEST(ModelWriter, OnlyFittedModelsWithStagesAreWritten) {
    ArcModel model;
    model.name = "m";
    model.status = "not_built";
    EXPECT_THROW(model_subcircuit(model, kBias), RunError);
    model.status = "fitted";
    EXPECT_THROW(model_subcircuit(model, kBias), RunError);
    StageModel stage;
    stage.form = ModelForm::chain;
    model.stages.push_back(stage);
    EXPECT_THROW(model_subcircuit(model, kBias), RunError);
}

// A two-high NMOS stack under a PMOS, D switching at the bottom and A held high above it
ArcModel chain_model() {
    ArcModel model;
    model.name = "chain";
    model.related_pin = "D";
    model.status = "fitted";
    model.power = "VPWR";
    model.ground = "VGND";
    StageModel stage;
    stage.form = ModelForm::chain;
    stage.input = "D";
    stage.output = "Y";
    stage.kept = {"n1"};
    FittedLaw law{sample_law(), {}, 0, false, {}};
    stage.devices.push_back({Channel::n, "D", "n1", "VGND", -1, law});
    stage.devices.push_back({Channel::n, "A", "Y", "n1", 1, law});
    stage.devices.push_back({Channel::p, "D", "Y", "VPWR", -1, law});
    VoltageTable table{{0.0, 1.8}, {0.0, 1.8}, {{1e-15, 2e-15}, {3e-15, 4e-15}}};
    for (const char* node : {"D", "Y", "n1"})
        for (const char* from : {"D", "Y", "n1"}) stage.capacitance.push_back({node, from, table, "D", node == std::string("n1") ? "n1" : "Y"});
    stage.leak_volts = {0.0, 1.8};
    stage.leak = {{0.0, 1e-11}};
    model.stages.push_back(stage);
    return model;
}

// A single-source inverter from `input` to `output`, to stand ahead of chain_model()
StageModel inverter_stage(const std::string& input, const std::string& output) {
    StageModel inverter;
    inverter.form = ModelForm::single;
    inverter.input = input;
    inverter.output = output;
    inverter.pulldown = inverter.pullup = FittedLaw{sample_law(), {}, 0, false, {}};
    VoltageTable table{{0.0, 1.8}, {0.0, 1.8}, {{1e-15, 2e-15}, {3e-15, 4e-15}}};
    for (const std::string& node : {input, output})
        for (const std::string& from : {input, output}) inverter.capacitance.push_back({node, from, table, input, output});
    return inverter;
}

TEST(ModelWriter, ChainKeepsItsInnerNetWithDevicesLeakageAndCapacitance) {
    std::string text = model_subcircuit(chain_model(), kBias);
    for (const char* card : {"Bdev0_0 k0_0 vgnd", "Bdev0_1 out k0_0", "Bdev0_2 vpwr out", "Bleak0_0 k0_0 vgnd", "Bcap_k0_0 k0_0 vgnd"})
        EXPECT_NE(text.find(card), std::string::npos) << card;
    EXPECT_NE(text.find("node k0_0 is net n1"), std::string::npos);
    // a kept net is held within half a volt of the rails, as the netlist's junctions hold it
    size_t leak = text.find("Bleak0_0");
    ASSERT_NE(leak, std::string::npos);
    std::string card = text.substr(leak, text.find('\n', leak) - leak);
    EXPECT_NE(card.find("0.001*(max(v(k0_0,vgnd)-v(vpwr,vgnd)-0.5,0)+min(v(k0_0,vgnd)+0.5,0))"), std::string::npos) << card;
}

// An inner net whose capacitance the AC runs did not give stops the writer with its name
TEST(ModelWriter, ChainWithoutInnerNetCapacitanceFails) {
    ArcModel model = chain_model();
    auto& entries = model.stages[0].capacitance;
    entries.erase(std::remove_if(entries.begin(), entries.end(), [](const CapacitanceEntry& entry) { return entry.node == "n1"; }),
                  entries.end());
    try {
        model_subcircuit(model, kBias);
        ADD_FAILURE() << "a kept net without capacitance was written";
    } catch (const RunError& error) {
        EXPECT_NE(std::string(error.what()).find("node k0_0 has no capacitance"), std::string::npos) << error.what();
    }
}

TEST(ModelWriter, ChainWithoutLeakageOrWithAFloatingGateFails) {
    ArcModel model = chain_model();
    model.stages[0].leak.clear();
    EXPECT_THROW(model_subcircuit(model, kBias), RunError);
    model = chain_model();
    model.stages[0].devices[1].gate_level = -1;  // A would switch but is not the stage input
    EXPECT_THROW(model_subcircuit(model, kBias), RunError);
    model = chain_model();
    model.stages[0].devices[0].bottom = "n9";  // a net the stage does not keep
    EXPECT_THROW(model_subcircuit(model, kBias), RunError);
}

// In a two-stage model whose second stage also has a device gated by the arc's input (as mux2i_1's
// S reaches Y directly and through its inverter), that gate is bound to the model's input node
TEST(ModelWriter, ChainGateOnTheArcInputIsBoundToTheModelInput) {
    ArcModel model = chain_model();
    model.related_pin = "S";
    model.stages.insert(model.stages.begin(), inverter_stage("S", "D"));
    model.stages[1].devices[1].gate = "S";
    model.stages[1].devices[1].gate_level = -1;
    std::string text = model_subcircuit(model, kBias);
    size_t card = text.find("Bdev1_1_vgs");
    ASSERT_NE(card, std::string::npos);
    EXPECT_NE(text.substr(card, text.find('\n', card) - card).find("v(in,vgnd)"), std::string::npos);
    model.stages[1].devices[1].gate = "T";  // a gate that switches and is no node of the model
    EXPECT_THROW(model_subcircuit(model, kBias), RunError);
}

// mux2i_1 S to Y in the state where S reaches Y directly: the inverter on S comes first as a side
// stage, and the output stage takes S, not the inverter's output, as its input
TEST(ModelWriter, StageAfterASideStageTakesTheArcInput) {
    ArcModel model = chain_model();
    model.related_pin = "S";
    model.stages.insert(model.stages.begin(), inverter_stage("S", "SB"));
    StageModel& output = model.stages[1];
    output.input = "S";
    for (auto& device : output.devices)
        if (device.gate == "D") device.gate = "S";
    output.devices[1].gate = "SB";
    output.devices[1].gate_level = -1;
    for (auto& entry : output.capacitance)
        for (std::string* net : {&entry.node, &entry.from, &entry.x, &entry.y})
            if (*net == "D") *net = "S";

    std::string text = model_subcircuit(model, kBias);
    auto card_of = [&](const std::string& name) {
        size_t at = text.find(name);
        return at == std::string::npos ? std::string() : text.substr(at, text.find('\n', at) - at);
    };
    EXPECT_NE(card_of("Bdev1_0_vgs").find("v(in,vgnd)"), std::string::npos) << text;
    EXPECT_NE(card_of("Bdev1_1_vgs").find("v(s1,vgnd)"), std::string::npos) << text;
    EXPECT_NE(card_of("Bdown0 s1 vgnd"), "") << text;

    model.stages[1].input = "T";  // neither the arc's input nor an earlier output
    EXPECT_THROW(model_subcircuit(model, kBias), RunError);
}

// MODELS READ BACK FROM CSM.JSON
// a single-source inverter on S ahead of the chain, so that both forms are read
ArcModel two_stage_model() {
    ArcModel model = chain_model();
    model.related_pin = "S";
    StageModel inverter = inverter_stage("S", "D");
    inverter.pulldown = FittedLaw{sample_law(), {1.5, -2.5, 0.5, 40, 0.1, 8}, 120, true, {"vd0"}};
    inverter.pullup.law.n = 1.25;
    // a table with an axis of three points, so that unequal axes are read back
    inverter.capacitance[0].table = {{0.0, 0.9, 1.8}, {0.0, 1.8}, {{1e-15, 2e-15}, {3e-15, 4e-15}, {5e-15, 6.5e-15}}};
    model.stages.insert(model.stages.begin(), inverter);
    model.stages[1].devices[1].gate_level = 0;
    model.stages[1].leak = {{-2e-12, 1.5e-11}};
    model.when = "A&!B";
    model.side = {{"A", 1}, {"B", 0}};
    return model;
}

TEST(ModelJson, ModelReadsBackToTheSameSubcircuit) {
    for (const ArcModel& model : {chain_model(), two_stage_model()}) {
        // through text, as csm.json holds it
        json text = json::parse(model_json(model).dump(1));
        ArcModel read = model_of_json(text, model.power, model.ground, "csm.json");
        EXPECT_EQ(model_subcircuit(read, kBias), model_subcircuit(model, kBias));
        EXPECT_EQ(model_json(read), model_json(model));
    }
}

TEST(ModelJson, MissingOrGarbledFieldFails) {
    json good = model_json(two_stage_model());
    auto expect_fails = [](const json& value, const std::string& power, const std::string& part) {
        try {
            model_of_json(value, power, "VGND", "models.json");
            ADD_FAILURE() << "read without error: " << part;
        } catch (const InputError& error) {
            EXPECT_NE(std::string(error.what()).find("models.json"), std::string::npos) << error.what();
            EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
        }
    };
    json value = good;
    value.erase("stages");
    expect_fails(value, "VPWR", "stages");
    value = good;
    value["stages"][1]["form"] = "chains";
    expect_fails(value, "VPWR", "chains");
    value = good;
    value["input_edge"] = "falling";
    expect_fails(value, "VPWR", "falling");
    value = good;
    value["stages"][1]["devices"][0]["polarity"] = "nfet";
    expect_fails(value, "VPWR", "nfet");
    value = good;
    value["stages"][1]["devices"][1]["gate_level"] = 2;
    expect_fails(value, "VPWR", "gate_level");
    value = good;
    value["stages"][1]["devices"][0]["law"].erase("sub_cut");
    expect_fails(value, "VPWR", "sub_cut");
    value = good;
    value["stages"][0]["capacitance"][0]["table"]["values"][0].erase(1);
    expect_fails(value, "VPWR", "capacitance of S from S");
    value = good;
    value["stages"][1]["leakage"]["current"] = "none";
    expect_fails(value, "VPWR", "array");
    expect_fails(good, "", "rail");
    expect_fails(json::array(), "VPWR", "a model");
}

// Every node of a model, the input and output included, has a DC path to vgnd where its devices have none
TEST(ModelWriter, EveryNodeHasAFloorToGround) {
    ArcModel model = two_stage_model();
    std::string text = model_subcircuit(model, kBias);
    for (const char* node : {"in", "s1", "out", "k1_0"})
        EXPECT_NE(text.find("Rfloor_" + std::string(node) + " " + node + " vgnd 1e+15\n"), std::string::npos) << node;
    size_t floors = 0;
    for (size_t at = text.find("\nRfloor_"); at != std::string::npos; at = text.find("\nRfloor_", at + 1)) ++floors;
    EXPECT_EQ(floors, 4u) << text;
}

// WRITTEN MODEL IN NGSPICE

// The enable model of ebufn_2 with A low, as fit wrote it, starts with Z held at VDD by .ic and
// a_392_47# where the netlist rests it, one threshold below. Without the floor on its node between
// stages, every stepping method fails and the pseudo-transient operating point leaves Z away from
// VDD (near 0 V in the playback decks, 2.13 V in this one).
TEST(FittedModels, EnableModelStartsAtTheOtherRail) {
    fs::path folder = test_folder("enable_start");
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

// o311ai_1 C1 to Y with A1, A2 and B1 high, read from the cell's committed fit, behind an inv_1
// that drives its pin through 3 kOhm and 80 fF and with an inv_1 as its load. The output rests
// at VDD, where its device laws sit at Vds = 0, and a receiver's gate carries no DC current, so
// the operating point needs the model's own path to vgnd at that node.
TEST(FittedModels, ModelDrivenByACellThroughARouteStarts) {
    fs::path folder = test_folder("route_start");
    Runner runner((folder / "runs").string(), (folder / "cache").string(), 2);
    std::string fit_file = kSource + "/tests/cases/csm/o311ai_1/csm.json";
    json fit = json::parse(read_text(fit_file));
    const std::string name = "sky130_fd_sc_hd__o311ai_1__csm__C1__Y__s2__rise";
    const json* entry = nullptr;
    for (const auto& model : fit.at("models"))
        if (model.at("name") == name) entry = &model;
    ASSERT_NE(entry, nullptr) << fit_file << " lacks " << name;
    ArcModel model = model_of_json(*entry, fit.at("power"), fit.at("ground"), fit_file);
    Bias bias{fit.at("vdd").get<double>(), fit.at("temp").get<double>()};
    write_if_changed((folder / "model.sp").string(), model_subcircuit(model, bias));

    Config config = read_config(kSource + "/config/sky130hd.toml");
    std::string models = write_model_file(config, config.corner("tt"), kSource + "/templates", folder.string());
    auto level = [&](double share) { return spice_number(share * bias.vdd); };
    auto deck = [&](const std::string& side, const std::string& include, const std::string& device) {
        return "* o311ai_1 C1 rising behind a route, " + side + "\n.include " + models + "\n.include " + cell_path("inv_1") +
               "\n" + include + ".temp 25\nVpwr vpwr 0 " + level(1) + "\nVa a 0 pwl(0 " + level(1) + " 100p " + level(1) +
               " 140p 0)\nXdrive a 0 0 vpwr vpwr d sky130_fd_sc_hd__inv_1\nRroute d pin 3k\nCpin pin 0 80f\n" + device +
               "Xload out 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1\n.control\ntran 1p 1500p\n"
               "meas tran tpin when v(pin)=" + level(kDelayShare) + " rise=1\nmeas tran tout when v(out)=" + level(kDelayShare) +
               " fall=1\nmeas tran tupper when v(out)=" + level(kSlewUpperShare) + " fall=1\nmeas tran tlower when v(out)=" +
               level(kSlewLowerShare) + " fall=1\nlet delay = (tout - tpin) * 1e12\nlet slew = (tlower - tupper) * 1e12\n"
               "echo \"@point 0 $&delay $&slew\"\n.endc\n.end\n";
    };
    auto netlist = run_point(runner, "netlist",
                             deck("netlist", ".include " + cell_path("o311ai_1") + "\n",
                                  "Xc vpwr vpwr 0 vpwr pin 0 0 vpwr vpwr out sky130_fd_sc_hd__o311ai_1\n"),
                             2);
    auto played = run_point(runner, "model", deck("model", ".include " + (folder / "model.sp").string() + "\n",
                                                  "Xm pin out vpwr 0 " + name + "\n"),
                            2);
    std::cerr << "delay and slew: netlist " << netlist[0] << " and " << netlist[1] << " ps, model " << played[0] << " and "
              << played[1] << " ps\n";
    for (int k = 0; k < 2; ++k)
        EXPECT_LE(std::fabs(played[k] - netlist[k]), std::max(kBoundPct / 100 * netlist[k], kBoundFloorPs)) << k;
}
