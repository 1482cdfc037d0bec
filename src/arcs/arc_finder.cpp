#include "arcs/arc_finder.h"

#include <algorithm>
#include <map>
#include <set>
#include <stdexcept>
#include <tuple>

namespace stackarc::arcs {

namespace {

using logic::CellLogic;
using logic::ConductionPath;
using logic::Level;
using Levels = std::map<std::string, Level>;

struct Switching {
    ChainLink link;
    int arrival = 0;  // stages between the related pin and this net
};

// The path in one stage output that turns on, or for a return to Z the one that turns off
Switching switching_path(const CellLogic& cell, const logic::Stage& stage, const std::string& output,
                         const Levels& before, const Levels& after, const std::map<std::string, int>& arrival) {
    Level from = before.at(output), to = after.at(output);
    bool turning_on = to != Level::floating;
    bool pullup = turning_on ? to == Level::one : from == Level::one;
    const auto& paths = pullup ? stage.pullup.at(output) : stage.pulldown.at(output);

    // Several paths can switch together. A path that turns on conducts once its last gate arrives, and the
    // output follows the first such path; on a return to Z the last path to turn off decides.
    bool found = false;
    std::tuple<int, int, size_t> best_rank;
    Switching best;
    for (size_t p = 0; p < paths.size(); ++p) {
        const ConductionPath& path = paths[p];
        bool conducts_before = cell.conducts(path, before), conducts_after = cell.conducts(path, after);
        if (turning_on ? !(conducts_after && !conducts_before) : !(conducts_before && !conducts_after)) continue;

        int latest = -1;
        size_t latest_position = 0;
        for (size_t i = 0; i < path.groups.size(); ++i) {
            const std::string& gate = cell.groups[path.groups[i]].gate;
            if (before.at(gate) == after.at(gate)) continue;
            int gate_arrival = arrival.at(gate);
            if (gate_arrival > latest) {
                latest = gate_arrival;
                latest_position = i;
            }
        }
        if (latest < 0) continue;

        auto rank = std::make_tuple(turning_on ? latest : -latest, static_cast<int>(path.groups.size()), p);
        if (found && !(rank < best_rank)) continue;
        found = true;
        best_rank = rank;
        best.arrival = latest + 1;
        best.link.stage = stage.id;
        best.link.output = output;
        best.link.switching_input = cell.groups[path.groups[latest_position]].gate;
        best.link.network = pullup ? Network::pullup : Network::pulldown;
        best.link.depth = static_cast<int>(path.groups.size());
        best.link.position = static_cast<int>(latest_position) + 1;
    }
    if (!found)
        throw std::logic_error("no path switches at net '" + output + "' of stage " + std::to_string(stage.id) +
                               " in " + cell.cell);
    return best;
}

std::string condition_when(const std::vector<std::pair<std::string, int>>& side) {
    std::string text;
    for (const auto& [pin, value] : side) text += std::string(text.empty() ? "" : "&") + (value ? "" : "!") + pin;
    return text;
}

std::string condition_sdf(const std::vector<std::pair<std::string, int>>& side) {
    std::string text;
    for (const auto& [pin, value] : side)
        text += (text.empty() ? "" : " && ") + pin + " == 1'b" + std::to_string(value);
    return text;
}

Edge make_edge(const CellLogic& cell, const std::string& pin, uint64_t before, uint64_t after, bool input_rises,
               bool output_rises) {
    Edge edge;
    edge.input = rise_fall(input_rises);
    edge.output = rise_fall(output_rises);
    edge.chain = stage_chain(cell, pin, before, after);
    return edge;
}

}  // namespace

std::vector<ChainLink> stage_chain(const CellLogic& cell, const std::string& pin, uint64_t before, uint64_t after) {
    uint64_t changed = before ^ after;
    int bit = -1;
    for (size_t k = 0; k < cell.inputs.size(); ++k)
        if ((changed >> k) & 1) bit = bit < 0 ? static_cast<int>(k) : -2;
    if (bit < 0) throw std::logic_error("stage_chain needs rows that differ in exactly one input");
    const std::string& related = cell.inputs[bit];

    Levels levels_before = cell.simulate(before), levels_after = cell.simulate(after);

    // FORWARD THROUGH THE STAGES
    std::map<std::string, int> arrival{{related, 0}};
    std::map<std::string, ChainLink> links;
    for (const auto& stage : cell.stages) {
        for (const auto& output : stage.outputs) {
            if (levels_before.at(output) == levels_after.at(output)) continue;
            Switching switching = switching_path(cell, stage, output, levels_before, levels_after, arrival);
            arrival[output] = switching.arrival;
            links[output] = switching.link;
        }
    }

    // BACK FROM THE PIN
    std::set<std::string> included;
    std::string net = pin;
    while (net != related) {
        auto link = links.find(net);
        if (link == links.end())
            throw std::logic_error("pin " + pin + " of " + cell.cell + " does not change for this edge");
        included.insert(net);
        net = link->second.switching_input;
    }

    // SIDE STAGES
    // A stage whose output changes and gates a device of an included stage joins the chain, so that
    // every changing gate of the model is a node of it (mux2i_1 S to Y, where S and its inverse
    // both gate the output stage).
    for (bool grew = true; grew;) {
        grew = false;
        for (const auto& stage : cell.stages)
            for (const auto& output : stage.outputs) {
                if (!included.count(output)) continue;
                for (int index : stage.groups) {
                    const std::string& gate = cell.groups[index].gate;
                    if (links.count(gate) && included.insert(gate).second) grew = true;
                }
            }
    }

    // stages are in signal order, so the chain is too
    std::vector<ChainLink> chain;
    for (const auto& stage : cell.stages)
        for (const auto& output : stage.outputs)
            if (included.count(output)) chain.push_back(links.at(output));
    return chain;
}

std::vector<Arc> find_arcs(const CellLogic& cell) {
    std::vector<Arc> arcs;
    size_t rows = size_t(1) << cell.inputs.size();
    for (size_t k = 0; k < cell.inputs.size(); ++k) {
        for (const auto& output : cell.outputs) {
            Arc combinational{cell.inputs[k], output.pin, TimingType::combinational, {}};
            Arc enable{cell.inputs[k], output.pin, TimingType::three_state_enable, {}};
            Arc disable{cell.inputs[k], output.pin, TimingType::three_state_disable, {}};
            uint64_t bit = uint64_t(1) << k;

            for (uint64_t low = 0; low < rows; ++low) {
                if (low & bit) continue;
                uint64_t high = low | bit;
                char at_low = output.truth_table[low], at_high = output.truth_table[high];
                if (at_low == at_high) continue;

                State state;
                for (size_t other = 0; other < cell.inputs.size(); ++other)
                    if (other != k) state.side.emplace_back(cell.inputs[other], static_cast<int>((low >> other) & 1));
                state.when = condition_when(state.side);
                state.sdf_cond = condition_sdf(state.side);

                if (at_low != 'Z' && at_high != 'Z') {
                    bool positive = at_high == '1';
                    state.timing_sense = positive ? TimingSense::positive_unate : TimingSense::negative_unate;
                    state.edges.push_back(make_edge(cell, output.pin, low, high, true, positive));
                    state.edges.push_back(make_edge(cell, output.pin, high, low, false, !positive));
                    combinational.states.push_back(state);
                    continue;
                }

                // The driver turns on toward the level on one side of the edge and off from it on the other
                bool enabled_high = at_low == 'Z';
                bool level_high = (enabled_high ? at_high : at_low) == '1';
                uint64_t enabled = enabled_high ? high : low, floating = enabled_high ? low : high;

                State on = state;
                on.timing_sense = enabled_high ? TimingSense::positive_unate : TimingSense::negative_unate;
                on.edges.push_back(make_edge(cell, output.pin, floating, enabled, enabled_high, level_high));
                enable.states.push_back(on);

                State off = state;
                off.timing_sense = enabled_high ? TimingSense::negative_unate : TimingSense::positive_unate;
                // Liberty names a disable edge by the level it leaves: 1 to Z is a fall, 0 to Z a rise
                off.edges.push_back(make_edge(cell, output.pin, enabled, floating, !enabled_high, !level_high));
                disable.states.push_back(off);
            }
            for (auto* arc : {&combinational, &enable, &disable})
                if (!arc->states.empty()) arcs.push_back(std::move(*arc));
        }
    }
    return arcs;
}

nlohmann::ordered_json arcs_json(const CellLogic& cell, const std::vector<Arc>& arcs, const std::string& netlist) {
    using json = nlohmann::ordered_json;
    json document;
    document["cell"] = cell.cell;
    document["netlist"] = netlist;
    document["ports"] = cell.ports;
    document["power"] = cell.power;
    document["ground"] = cell.ground;
    document["nwell"] = cell.nwell;
    document["pwell"] = cell.pwell;
    document["inputs"] = cell.inputs;

    json outputs = json::array();
    json tables = json::object();
    for (const auto& output : cell.outputs) {
        json pin;
        pin["pin"] = output.pin;
        pin["function"] = output.function;
        pin["three_state"] = output.three_state.empty() ? json(nullptr) : json(output.three_state);
        outputs.push_back(pin);
        tables[output.pin] = output.truth_table;
    }
    document["outputs"] = outputs;
    document["truth_table"] = tables;

    json stages = json::array();
    for (const auto& stage : cell.stages) {
        json entry;
        entry["id"] = stage.id;
        entry["inputs"] = stage.inputs;
        entry["outputs"] = stage.outputs;
        entry["nmos"] = stage.nmos;
        entry["pmos"] = stage.pmos;
        stages.push_back(entry);
    }
    document["stages"] = stages;

    json arc_list = json::array();
    for (const auto& arc : arcs) {
        json entry;
        entry["related_pin"] = arc.related_pin;
        entry["pin"] = arc.pin;
        entry["timing_type"] = name(arc.timing_type);
        json states = json::array();
        for (const auto& state : arc.states) {
            json side = json::object();
            for (const auto& [pin, value] : state.side) side[pin] = value;
            json item;
            item["side"] = side;
            item["when"] = state.when.empty() ? json(nullptr) : json(state.when);
            item["sdf_cond"] = state.sdf_cond.empty() ? json(nullptr) : json(state.sdf_cond);
            item["timing_sense"] = name(state.timing_sense);
            json edges = json::array();
            for (const auto& edge : state.edges) {
                json chain = json::array();
                for (const auto& link : edge.chain) {
                    json step;
                    step["stage"] = link.stage;
                    step["output"] = link.output;
                    step["switching_input"] = link.switching_input;
                    step["network"] = name(link.network);
                    step["depth"] = link.depth;
                    step["position"] = link.position;
                    chain.push_back(step);
                }
                json edge_entry;
                edge_entry["input"] = name(edge.input);
                edge_entry["output"] = name(edge.output);
                edge_entry["chain"] = chain;
                edges.push_back(edge_entry);
            }
            item["edges"] = edges;
            states.push_back(item);
        }
        entry["states"] = states;
        arc_list.push_back(entry);
    }
    document["arcs"] = arc_list;
    return document;
}

}  // namespace stackarc::arcs
