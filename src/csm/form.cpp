#include "csm/form.h"

#include <algorithm>
#include <deque>
#include <set>

#include "util/error.h"

namespace stackarc::csm {

std::vector<std::string> joined_inner_nets(const logic::CellLogic& cell, const logic::Stage& stage, const std::string& output,
                                           const std::map<std::string, logic::Level>& before,
                                           const std::map<std::string, logic::Level>& after) {
    auto stays_on = [&](const logic::DeviceGroup& group) {
        logic::Level on = group.polarity == netlist::Polarity::nmos ? logic::Level::one : logic::Level::zero;
        return before.at(group.gate) == on && after.at(group.gate) == on;
    };
    std::set<std::string> outputs(stage.outputs.begin(), stage.outputs.end());

    // WALK FROM THE OUTPUT
    std::set<std::string> reached{output};
    std::deque<std::string> queue{output};
    while (!queue.empty()) {
        std::string net = queue.front();
        queue.pop_front();
        for (int index : stage.groups) {
            const auto& group = cell.groups[index];
            if (!stays_on(group)) continue;
            std::string other;
            if (group.first == net) other = group.second;
            else if (group.second == net) other = group.first;
            else continue;
            if (cell.is_rail(other) || reached.count(other)) continue;
            reached.insert(other);
            queue.push_back(other);
        }
    }

    std::vector<std::string> inner;
    for (const auto& net : reached)
        if (!outputs.count(net)) inner.push_back(net);
    return inner;
}

std::map<std::string, double> held_gates(const logic::CellLogic& cell, const logic::Stage& stage, const std::string& input,
                                         const std::vector<std::string>& nodes, const std::map<std::string, double>& pins,
                                         const std::map<std::string, logic::Level>& before,
                                         const std::map<std::string, logic::Level>& after, double vdd) {
    std::map<std::string, double> held;
    for (int index : stage.groups) {
        const std::string& gate = cell.groups[index].gate;
        if (cell.is_rail(gate) || gate == input || pins.count(gate) || std::find(nodes.begin(), nodes.end(), gate) != nodes.end())
            continue;
        auto was = before.find(gate), will = after.find(gate);
        if (was == before.end() || will == after.end()) throw RunError("gate " + gate + " has no level in the state");
        if (was->second == logic::Level::floating || was->second != will->second) continue;
        held[gate] = was->second == logic::Level::one ? vdd : 0.0;
    }
    return held;
}

bool output_held(TimingType timing_type, const std::string& output, const std::string& pin) {
    return timing_type == TimingType::three_state_disable && output == pin;
}

bool from_kept_grid(const std::string& node, const std::string& from, const std::vector<std::string>& kept,
                    const std::vector<std::string>& gates, const std::string& output, bool held) {
    auto in = [](const std::vector<std::string>& list, const std::string& net) {
        return std::find(list.begin(), list.end(), net) != list.end();
    };
    if (in(kept, node)) return true;
    if (!in(kept, from)) return false;
    return in(gates, node) || (held && node == output);
}

}  // namespace stackarc::csm
