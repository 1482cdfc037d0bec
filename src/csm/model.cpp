#include "csm/model.h"

#include <algorithm>
#include <map>
#include <sstream>
#include <stdexcept>

#include "spice/deck.h"
#include "util/error.h"

namespace stackarc::csm {

using nlohmann::json;

namespace {

constexpr double kCopyFarad = 1e-15;         // fixed capacitor on each node copy
constexpr double kCapacitanceScale = 1e-15;  // F a volt on the table nodes
constexpr double kJunctionSiemens = 1e-3;    // a kept net past a rail by more than the onset
constexpr double kJunctionOnset = 0.5;       // V
constexpr double kFloorOhm = 1e15;           // from each node to vgnd, 1.8 fA at 1.8 V
// Share of a table's largest singular value below which its terms are left out of the model; at
// 1e-3 a 19 by 19 table keeps 3 to 6 terms of 19 and runs several times faster.
constexpr double kTableTolerance = 1e-3;

json table_json(const VoltageTable& table) {
    return json{{"vin", table.vin}, {"vout", table.vout}, {"values", table.values}};
}

}  // namespace

std::string model_name(const std::string& cell, const std::string& related_pin, const std::string& pin, int state,
                       RiseFall input_edge) {
    return cell + "__csm__" + related_pin + "__" + pin + "__s" + std::to_string(state) + "__" + name(input_edge);
}

std::string model_key(const std::string& cell, const std::string& related_pin, const std::string& pin, const std::string& when,
                      RiseFall input_edge) {
    return "csm:" + cell + "/" + related_pin + "->" + pin + "/" + (when.empty() ? "always" : when) + "/" + name(input_edge);
}

std::string model_class(const std::vector<StageModel>& stages) {
    bool chain = false, far = false;
    for (const auto& stage : stages) {
        chain = chain || stage.form == ModelForm::chain;
        far = far || stage.position > 1;
    }
    return name(chain ? ModelForm::chain : ModelForm::single) + (far ? "/2+" : "/1");
}

// JSON
json law_json(const Law& law) {
    json value = json::object();
    auto names = law_parameter_names();
    auto values = law_parameters(law);
    for (size_t k = 0; k < names.size(); ++k) value[names[k]] = values[k];
    return value;
}

Law law_of_json(const json& value, const std::string& where) {
    std::vector<double> values;
    for (const auto& name : law_parameter_names()) {
        if (!value.is_object() || !value.contains(name) || !value.at(name).is_number())
            throw InputError(where, 0, "law lacks parameter '" + name + "'");
        values.push_back(value.at(name).get<double>());
    }
    return law_from_parameters(values);
}

json fitted_json(const FittedLaw& fitted) {
    return json{{"law", law_json(fitted.law)},
                {"fit",
                 {{"rms_pct", fitted.quality.rms_pct},
                  {"worst_pct", fitted.quality.worst_pct},
                  {"worst_of_peak_pct", fitted.quality.worst_of_peak_pct},
                  {"samples", fitted.quality.samples},
                  {"log_rms_decades", fitted.quality.log_rms_decades},
                  {"log_samples", fitted.quality.log_samples},
                  {"evaluations", fitted.evaluations},
                  {"at_limit", fitted.at_limit},
                  {"at_bound", fitted.at_bound}}}};
}

json model_json(const ArcModel& model) {
    json stages = json::array();
    for (size_t k = 0; k < model.stages.size(); ++k) {
        const auto& stage = model.stages[k];
        json entry = {{"stage", stage.stage},
                      {"input", stage.input},
                      {"output", stage.output},
                      {"form", name(stage.form)},
                      {"network", name(stage.network)},
                      {"depth", stage.depth},
                      {"position", stage.position},
                      {"joined_inner_nets", stage.joined_inner_nets}};
        if (model.status == "fitted") {
            if (stage.form == ModelForm::single) {
                entry["pulldown"] = fitted_json(stage.pulldown);
                entry["pullup"] = fitted_json(stage.pullup);
            } else {
                json kept = json::array(), devices = json::array();
                for (size_t n = 0; n < stage.kept.size(); ++n)
                    kept.push_back({{"net", stage.kept[n]}, {"node", chain_node(k, n)}});
                for (const auto& device : stage.devices) {
                    json item = {{"polarity", device.channel == Channel::n ? "nmos" : "pmos"},
                                 {"gate", device.gate},
                                 {"top", device.top},
                                 {"bottom", device.bottom},
                                 {"gate_level", device.gate_level < 0 ? json(nullptr) : json(device.gate_level)}};
                    item.update(fitted_json(device.law));
                    devices.push_back(item);
                }
                entry["kept"] = kept;
                entry["devices"] = devices;
                entry["leakage"] = {{"volts", stage.leak_volts}, {"current", stage.leak}};
            }
            json capacitance = json::array();
            for (const auto& item : stage.capacitance)
                capacitance.push_back({{"node", item.node},
                                       {"from", item.from},
                                       {"x", item.x},
                                       {"y", item.y},
                                       {"table", table_json(item.table)}});
            entry["capacitance"] = capacitance;
        }
        stages.push_back(entry);
    }
    return json{{"name", model.name},
                {"key", model.key},
                {"related_pin", model.related_pin},
                {"pin", model.pin},
                {"timing_type", name(model.timing_type)},
                {"state", model.state},
                {"side", model.side},
                {"when", model.when.empty() ? json(nullptr) : json(model.when)},
                {"input_edge", name(model.input_edge)},
                {"output_edge", name(model.output_edge)},
                {"class", model.model_class},
                {"status", model.status},
                {"reason", model.reason.empty() ? json(nullptr) : json(model.reason)},
                {"stages", stages}};
}

namespace {

FittedLaw fitted_of_json(const json& value, const std::string& where) {
    FittedLaw fitted;
    fitted.law = law_of_json(value.at("law"), where);
    const json& fit = value.at("fit");
    fitted.quality = {fit.at("rms_pct").get<double>(),     fit.at("worst_pct").get<double>(),
                      fit.at("worst_of_peak_pct").get<double>(), fit.at("samples").get<int>(),
                      fit.at("log_rms_decades").get<double>(), fit.at("log_samples").get<int>()};
    fitted.evaluations = fit.at("evaluations").get<int>();
    fitted.at_limit = fit.at("at_limit").get<bool>();
    fitted.at_bound = fit.at("at_bound").get<std::vector<std::string>>();
    return fitted;
}

ChainDevice device_of_json(const json& value, const std::string& where) {
    ChainDevice device;
    std::string polarity = value.at("polarity").get<std::string>();
    if (polarity != "nmos" && polarity != "pmos") throw InputError(where, 0, "polarity '" + polarity + "' is not nmos or pmos");
    device.channel = polarity == "nmos" ? Channel::n : Channel::p;
    device.gate = value.at("gate").get<std::string>();
    device.top = value.at("top").get<std::string>();
    device.bottom = value.at("bottom").get<std::string>();
    const json& level = value.at("gate_level");
    device.gate_level = level.is_null() ? -1 : level.get<int>();
    if (device.gate_level < -1 || device.gate_level > 1) throw InputError(where, 0, "gate_level is not null, 0 or 1");
    device.law = fitted_of_json(value, where);
    return device;
}

StageModel stage_of_json(const json& value, bool fitted, const std::string& where) {
    StageModel stage;
    stage.stage = value.at("stage").get<int>();
    stage.input = value.at("input").get<std::string>();
    stage.output = value.at("output").get<std::string>();
    stage.form = model_form_of(value.at("form").get<std::string>(), "form");
    stage.network = network_of(value.at("network").get<std::string>(), "network");
    stage.depth = value.at("depth").get<int>();
    stage.position = value.at("position").get<int>();
    stage.joined_inner_nets = value.at("joined_inner_nets").get<std::vector<std::string>>();
    if (!fitted) return stage;

    if (stage.form == ModelForm::single) {
        stage.pulldown = fitted_of_json(value.at("pulldown"), where);
        stage.pullup = fitted_of_json(value.at("pullup"), where);
    } else {
        for (const auto& kept : value.at("kept")) stage.kept.push_back(kept.at("net").get<std::string>());
        for (const auto& device : value.at("devices")) stage.devices.push_back(device_of_json(device, where));
        stage.leak_volts = value.at("leakage").at("volts").get<std::vector<double>>();
        stage.leak = value.at("leakage").at("current").get<std::vector<std::vector<double>>>();
    }
    for (const auto& item : value.at("capacitance")) {
        CapacitanceEntry entry;
        entry.node = item.at("node").get<std::string>();
        entry.from = item.at("from").get<std::string>();
        entry.x = item.at("x").get<std::string>();
        entry.y = item.at("y").get<std::string>();
        const json& table = item.at("table");
        entry.table = {table.at("vin").get<std::vector<double>>(), table.at("vout").get<std::vector<double>>(),
                       table.at("values").get<std::vector<std::vector<double>>>()};
        try {
            check_table(entry.table, "capacitance of " + entry.node + " from " + entry.from);
        } catch (const RunError& error) {
            throw InputError(where, 0, error.what());
        }
        stage.capacitance.push_back(entry);
    }
    return stage;
}

}  // namespace

ArcModel model_of_json(const json& value, const std::string& power, const std::string& ground, const std::string& where) {
    ArcModel model;
    std::string name = value.is_object() && value.contains("name") && value.at("name").is_string()
                           ? value.at("name").get<std::string>()
                           : std::string("a model");
    try {
        model.name = value.at("name").get<std::string>();
        model.key = value.at("key").get<std::string>();
        model.related_pin = value.at("related_pin").get<std::string>();
        model.pin = value.at("pin").get<std::string>();
        model.timing_type = timing_type_of(value.at("timing_type").get<std::string>(), "timing_type");
        model.state = value.at("state").get<int>();
        model.side = value.at("side").get<std::map<std::string, int>>();
        model.when = value.at("when").is_null() ? std::string() : value.at("when").get<std::string>();
        model.input_edge = rise_fall_of(value.at("input_edge").get<std::string>(), "input_edge");
        model.output_edge = rise_fall_of(value.at("output_edge").get<std::string>(), "output_edge");
        model.model_class = value.at("class").get<std::string>();
        model.status = value.at("status").get<std::string>();
        model.reason = value.at("reason").is_null() ? std::string() : value.at("reason").get<std::string>();
        model.power = power;
        model.ground = ground;
        for (const auto& stage : value.at("stages"))
            model.stages.push_back(stage_of_json(stage, model.status == "fitted", where + ": " + name));
    } catch (const nlohmann::json::exception& error) {
        throw InputError(where, 0, name + ": " + error.what());
    } catch (const std::invalid_argument& error) {
        throw InputError(where, 0, name + ": " + error.what());
    }
    if (power.empty() || ground.empty()) throw InputError(where, 0, name + ": the cell's rail nets are not given");
    return model;
}

bool is_model_node(const ArcModel& model, size_t stage, const std::string& net) {
    if (net == model.related_pin || (stage < model.stages.size() && net == model.stages[stage].input)) return true;
    for (size_t earlier = 0; earlier < stage && earlier < model.stages.size(); ++earlier)
        if (net == model.stages[earlier].output) return true;
    return false;
}

std::string chain_node(size_t stage, size_t kept) { return "k" + std::to_string(stage) + "_" + std::to_string(kept); }

// SUBCIRCUIT
namespace {

std::string volts(const std::string& node) { return node == "vgnd" ? std::string("0") : "v(" + node + ",vgnd)"; }

const std::string kSupply = "v(vpwr,vgnd)";

// Subcircuit nodes of a model: in, s1, s2 ... between the stages, out, and the input node of each stage
struct ModelNodes {
    const ArcModel& model;
    std::vector<std::string> nodes;
    std::vector<std::string> inputs;

    explicit ModelNodes(const ArcModel& arc_model) : model(arc_model) {
        size_t count = model.stages.size();
        nodes.push_back("in");
        for (size_t k = 1; k < count; ++k) nodes.push_back("s" + std::to_string(k));
        nodes.push_back("out");
        // a stage's input is the arc's input or an earlier stage's output, which need not be the stage
        // just before it (a side stage such as mux2i_1's inverter on S)
        for (size_t k = 0; k < count; ++k) {
            const auto& stage = model.stages[k];
            std::string node;
            if (stage.input == model.related_pin) node = nodes[0];
            for (size_t earlier = 0; earlier < k; ++earlier)
                if (stage.input == model.stages[earlier].output) node = nodes[earlier + 1];
            if (node.empty()) throw RunError(model.name + ": input " + stage.input + " of stage " + std::to_string(stage.stage) +
                                             " is neither the arc's input nor an earlier stage's output");
            inputs.push_back(node);
        }
    }

    // subcircuit node of a cell net as stage k sees it
    std::string node_of(size_t k, const std::string& net) const {
        const auto& stage = model.stages[k];
        if (net == stage.input) return inputs[k];
        if (net == stage.output) return nodes[k + 1];
        for (size_t n = 0; n < stage.kept.size(); ++n)
            if (stage.kept[n] == net) return chain_node(k, n);
        if (net == model.power) return "vpwr";
        if (net == model.ground) return "vgnd";
        // a gate on the arc's input or on an earlier stage's output
        if (net == model.related_pin) return nodes[0];
        for (size_t earlier = 0; earlier < k; ++earlier)
            if (net == model.stages[earlier].output) return nodes[earlier + 1];
        throw RunError(model.name + ": stage " + std::to_string(stage.stage) + " has no node for net " + net);
    }
};

void write_comments(std::ostream& out, const ArcModel& model) {
    out << "* " << model.related_pin << " to " << model.pin << ", " << (model.when.empty() ? "no condition" : model.when)
        << ", input " << name(model.input_edge) << ", output " << name(model.output_edge) << ", " << model.model_class << "\n";
    for (size_t k = 0; k < model.stages.size(); ++k) {
        const auto& stage = model.stages[k];
        out << "* stage " << stage.stage << " " << stage.input << " to " << stage.output << ": " << name(stage.form) << ", "
            << name(stage.network) << " depth " << stage.depth << " position " << stage.position;
        if (stage.form == ModelForm::single)
            out << ", n pull-down " << spice_number(stage.pulldown.law.n) << " pull-up " << spice_number(stage.pullup.law.n);
        out << "\n";
        for (size_t n = 0; n < stage.kept.size(); ++n) out << "*   node " << chain_node(k, n) << " is net " << stage.kept[n] << "\n";
    }
}

void write_single_stage(std::ostream& out, const ModelNodes& layout, size_t k, const Bias& bias) {
    const auto& stage = layout.model.stages[k];
    std::string vin = volts(layout.inputs[k]), vout = volts(layout.nodes[k + 1]);
    LawText down = law_text(stage.pulldown.law, Channel::n, bias, vin, vout, "0", "", "down" + std::to_string(k));
    LawText up = law_text(stage.pullup.law, Channel::p, bias, vin, vout, kSupply, kSupply, "up" + std::to_string(k));
    out << down.helpers << "Bdown" << k << " " << layout.nodes[k + 1] << " vgnd I = " << down.current << "\n";
    out << up.helpers << "Bup" << k << " vpwr " << layout.nodes[k + 1] << " I = " << up.current << "\n";
}

void write_chain_stage(std::ostream& out, const ModelNodes& layout, size_t k, const Bias& bias) {
    const ArcModel& model = layout.model;
    const auto& stage = model.stages[k];
    if (stage.devices.empty()) throw RunError(model.name + ": chain stage " + std::to_string(stage.stage) + " has no devices");
    // an NMOS source runs from its top to its bottom end, a PMOS one from its bottom to its top
    for (size_t d = 0; d < stage.devices.size(); ++d) {
        const auto& device = stage.devices[d];
        std::string top = layout.node_of(k, device.top), bottom = layout.node_of(k, device.bottom);
        std::string gate = device.gate_level < 0 ? volts(layout.node_of(k, device.gate)) : device.gate_level ? kSupply : "0";
        if (device.gate_level < 0 && !is_model_node(model, k, device.gate))
            throw RunError(model.name + ": device gate " + device.gate + " switches but is no node of the model");
        bool nmos = device.channel == Channel::n;
        std::string name = "dev" + std::to_string(k) + "_" + std::to_string(d);
        LawText law = law_text(device.law.law, device.channel, bias, gate, volts(top), volts(bottom), nmos ? "" : kSupply, name);
        out << law.helpers << "B" << name << " " << (nmos ? top : bottom) << " " << (nmos ? bottom : top) << " I = "
            << law.current << "\n";
    }
    if (stage.leak.size() != stage.kept.size())
        throw RunError(model.name + ": chain stage " + std::to_string(stage.stage) + " lacks the leakage of its kept nets");
    // A kept net whose devices all stay off floats on pA, and with the flat ends of its
    // leakage curve and of the laws Newton could leave it far past a rail (mux2i_1's Y then
    // settled at 3.0 V). The model therefore holds it within about half a volt of the rails,
    // where the netlist's junctions start to conduct on the sides where it has them.
    for (size_t n = 0; n < stage.kept.size(); ++n) {
        std::string v = volts(chain_node(k, n));
        out << "Bleak" << k << "_" << n << " " << chain_node(k, n) << " vgnd I = "
            << curve_expression(stage.leak_volts, stage.leak[n], v) << "+" << spice_number(kJunctionSiemens)
            << "*(max(" << v << "-" << kSupply << "-" << spice_number(kJunctionOnset) << ",0)+min(" << v << "+"
            << spice_number(kJunctionOnset) << ",0))\n";
    }
}

// Each entry is a table over two of the stage's node voltages. A later stage's input
// is the earlier stage's output, whose own entry already holds everything on that node at AC
// ground, so the later stage adds only its input's coupling to its other nodes.
void write_capacitance(std::ostream& out, const ModelNodes& layout, const std::vector<std::string>& copied) {
    const ArcModel& model = layout.model;
    std::map<std::string, std::vector<std::string>> terms;
    int tables = 0;
    for (size_t k = 0; k < model.stages.size(); ++k) {
        const auto& stage = model.stages[k];
        if (stage.capacitance.empty()) throw RunError(model.name + ": stage " + std::to_string(stage.stage) + " has no capacitance");
        for (const auto& entry : stage.capacitance) {
            std::string node = layout.node_of(k, entry.node), from = layout.node_of(k, entry.from);
            if (node == "vpwr" || node == "vgnd" || from == "vpwr" || from == "vgnd")
                throw RunError(model.name + ": capacitance entry on a rail");
            if (k > 0 && entry.node == stage.input && entry.from == stage.input) continue;
            std::string x = volts(layout.node_of(k, entry.x)), y = volts(layout.node_of(k, entry.y));
            // each table is a voltage in fF on a node of its own, so that ngspice differentiates the
            // table and the product apart; one expression for both ran about ten times slower
            std::string value = "cap" + std::to_string(tables++);
            std::string table = interpolation_expression(entry.table, x, y, kTableTolerance);
            out << "B" << value << " " << value << " 0 V = (" << table << ")*" << spice_number(1 / kCapacitanceScale) << "\n";
            terms[node].push_back("v(" + value + ")*i(Vdot_" + from + ")");
        }
    }
    for (const auto& node : copied) {
        auto found = terms.find(node);
        if (found == terms.end()) throw RunError(model.name + ": node " + node + " has no capacitance");
        out << "Bcap_" << node << " " << node << " vgnd I = (";
        for (size_t t = 0; t < found->second.size(); ++t) out << (t ? "+" : "") << found->second[t];
        out << ")*" << spice_number(kCapacitanceScale / kCopyFarad) << "\n";
    }
}

}  // namespace

std::string model_subcircuit(const ArcModel& model, const Bias& bias) {
    if (model.status != "fitted") throw RunError(model.name + ": only a fitted model is written");
    if (model.stages.empty()) throw RunError(model.name + ": a model needs at least one stage");
    size_t count = model.stages.size();
    ModelNodes layout(model);

    std::ostringstream out;
    write_comments(out, model);
    out << ".subckt " << model.name << " in out vpwr vgnd\n";

    // STAGE CURRENTS
    std::vector<std::string> copied = layout.nodes;
    for (size_t k = 0; k < count; ++k) {
        const auto& stage = model.stages[k];
        if (stage.form == ModelForm::single) {
            write_single_stage(out, layout, k, bias);
        } else {
            for (size_t n = 0; n < stage.kept.size(); ++n) copied.push_back(chain_node(k, n));
            write_chain_stage(out, layout, k, bias);
        }
    }

    // DC FLOORS
    // A law takes |Vds|, so its slope is zero at Vds = 0, and the capacitance sources carry nothing at
    // DC. A node whose devices all rest there or stay off, such as an output at a rail with only a
    // gate as its load, would leave the operating point's matrix singular, so every node has a path.
    for (const auto& node : copied)
        out << "Rfloor_" << node << " " << node << " vgnd " << spice_number(kFloorOhm) << "\n";

    // NODE COPIES
    // The current of a fixed capacitor on a copy of each node is dV/dt times its value; the node's
    // own capacitance rows scale those currents, so no ddt() is needed.
    for (const auto& node : copied)
        out << "Ecopy_" << node << " copy_" << node << " 0 " << node << " vgnd 1\n"
            << "Vdot_" << node << " copy_" << node << " dot_" << node << " 0\n"
            << "Cdot_" << node << " dot_" << node << " 0 " << spice_number(kCopyFarad) << "\n";

    // CAPACITANCE
    write_capacitance(out, layout, copied);
    out << ".ends " << model.name << "\n";
    return out.str();
}

}  // namespace stackarc::csm
