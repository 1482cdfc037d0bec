#include "csm/model.h"

#include <algorithm>
#include <sstream>

#include "spice/deck.h"
#include "util/error.h"

namespace stackarc::csm {

using nlohmann::json;

namespace {

constexpr double kCopyFarad = 1e-15;  // fixed capacitor on each node copy

json table_json(const VoltageTable& table) {
    return json{{"vin", table.vin}, {"vout", table.vout}, {"values", table.values}};
}

}  // namespace

std::string model_name(const std::string& cell, const std::string& related_pin, const std::string& pin, int state,
                       const std::string& input_edge) {
    return cell + "__csm__" + related_pin + "__" + pin + "__s" + std::to_string(state) + "__" + input_edge;
}

std::string model_key(const std::string& cell, const std::string& related_pin, const std::string& pin, const std::string& when,
                      const std::string& input_edge) {
    return "csm:" + cell + "/" + related_pin + "->" + pin + "/" + (when.empty() ? "always" : when) + "/" + input_edge;
}

std::string model_class(const std::vector<StageModel>& stages) {
    bool chain = false, far = false;
    for (const auto& stage : stages) {
        chain = chain || stage.form == "chain";
        far = far || stage.position > 1;
    }
    return std::string(chain ? "chain" : "single") + (far ? "/2+" : "/1");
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
                  {"evaluations", fitted.evaluations},
                  {"at_limit", fitted.at_limit},
                  {"at_bound", fitted.at_bound}}}};
}

json model_json(const ArcModel& model) {
    json stages = json::array();
    for (const auto& stage : model.stages) {
        json entry = {{"stage", stage.stage},
                      {"input", stage.input},
                      {"output", stage.output},
                      {"form", stage.form},
                      {"network", stage.network},
                      {"depth", stage.depth},
                      {"position", stage.position},
                      {"joined_inner_nets", stage.joined_inner_nets}};
        if (model.status == "fitted") {
            entry["pulldown"] = fitted_json(stage.pulldown);
            entry["pullup"] = fitted_json(stage.pullup);
            entry["capacitance"] = {{"cii", table_json(stage.cii)},
                                    {"coi", table_json(stage.coi)},
                                    {"cio", table_json(stage.cio)},
                                    {"coo", table_json(stage.coo)}};
        }
        stages.push_back(entry);
    }
    return json{{"name", model.name},
                {"key", model.key},
                {"related_pin", model.related_pin},
                {"pin", model.pin},
                {"timing_type", model.timing_type},
                {"state", model.state},
                {"side", model.side},
                {"when", model.when.empty() ? json(nullptr) : json(model.when)},
                {"input_edge", model.input_edge},
                {"output_edge", model.output_edge},
                {"class", model.model_class},
                {"status", model.status},
                {"reason", model.reason.empty() ? json(nullptr) : json(model.reason)},
                {"stages", stages}};
}

// SUBCIRCUIT
std::string model_subcircuit(const ArcModel& model, const Bias& bias) {
    if (model.status != "fitted") throw RunError(model.name + ": only a fitted model is written");
    if (model.stages.empty()) throw RunError(model.name + ": a model needs at least one stage");
    size_t count = model.stages.size();
    std::vector<std::string> nodes{"in"};
    for (size_t k = 1; k < count; ++k) nodes.push_back("s" + std::to_string(k));
    nodes.push_back("out");
    auto volts = [](const std::string& node) { return "v(" + node + ",vgnd)"; };

    std::ostringstream out;
    out << "* " << model.related_pin << " to " << model.pin << ", " << (model.when.empty() ? "no condition" : model.when)
        << ", input " << model.input_edge << ", output " << model.output_edge << ", " << model.model_class << "\n";
    for (const auto& stage : model.stages)
        out << "* stage " << stage.stage << " " << stage.input << " to " << stage.output << ": " << stage.form << " source, "
            << stage.network << " depth " << stage.depth << " position " << stage.position << ", n pull-down "
            << spice_number(stage.pulldown.law.n) << " pull-up " << spice_number(stage.pullup.law.n) << "\n";
    out << ".subckt " << model.name << " in out vpwr vgnd\n";

    // STAGE CURRENTS
    for (size_t k = 0; k < count; ++k) {
        const auto& stage = model.stages[k];
        if (stage.form != "single") throw RunError(model.name + ": stage " + std::to_string(stage.stage) + " takes the " +
                                                   stage.form + " form, which is not written yet");
        std::string vin = volts(nodes[k]), vout = volts(nodes[k + 1]);
        out << "Bdown" << k << " " << nodes[k + 1] << " vgnd I = "
            << law_expression(stage.pulldown.law, Channel::n, bias, vin, vout, "0") << "\n";
        out << "Bup" << k << " vpwr " << nodes[k + 1] << " I = "
            << law_expression(stage.pullup.law, Channel::p, bias, vin, vout, "v(vpwr,vgnd)", "v(vpwr,vgnd)") << "\n";
    }

    // NODE COPIES
    // The current of a fixed capacitor on a copy of each node is dV/dt times its value; the node's
    // own capacitance rows scale those currents, so no ddt() is needed.
    for (const auto& node : nodes)
        out << "Ecopy_" << node << " copy_" << node << " 0 " << node << " vgnd 1\n"
            << "Vdot_" << node << " copy_" << node << " dot_" << node << " 0\n"
            << "Cdot_" << node << " dot_" << node << " 0 " << spice_number(kCopyFarad) << "\n";

    // CAPACITANCE
    for (size_t k = 0; k <= count; ++k) {
        std::vector<std::string> terms;
        auto term = [&](const VoltageTable& table, size_t stage, const std::string& node) {
            terms.push_back("(" + interpolation_expression(table, volts(nodes[stage]), volts(nodes[stage + 1])) + ")*i(Vdot_" +
                            node + ")");
        };
        if (k == 0) {
            term(model.stages[0].cii, 0, nodes[0]);
            term(model.stages[0].cio, 0, nodes[1]);
        } else {
            term(model.stages[k - 1].coo, k - 1, nodes[k]);
            term(model.stages[k - 1].coi, k - 1, nodes[k - 1]);
            if (k < count) term(model.stages[k].cio, k, nodes[k + 1]);
        }
        out << "Bcap_" << nodes[k] << " " << nodes[k] << " vgnd I = (";
        for (size_t t = 0; t < terms.size(); ++t) out << (t ? "+" : "") << terms[t];
        out << ")/" << spice_number(kCopyFarad) << "\n";
    }
    out << ".ends " << model.name << "\n";
    return out.str();
}

}  // namespace stackarc::csm
