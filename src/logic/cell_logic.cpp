#include "logic/cell_logic.h"

#include <algorithm>
#include <functional>
#include <numeric>
#include <set>
#include <tuple>

#include "logic/cell_logic_stages.h"
#include "logic/sum_of_products.h"
#include "util/error.h"

namespace stackarc::logic {

namespace {

using netlist::Polarity;

std::string joined_names(const std::vector<std::string>& names) {
    std::string text;
    for (const auto& name : names) text += (text.empty() ? "" : ", ") + name;
    return text;
}

class UnionFind {
public:
    int add(const std::string& net) {
        auto found = index_.find(net);
        if (found != index_.end()) return found->second;
        int id = static_cast<int>(parent_.size());
        index_[net] = id;
        parent_.push_back(id);
        return id;
    }
    int root(int id) {
        while (parent_[id] != id) id = parent_[id] = parent_[parent_[id]];
        return id;
    }
    void join(int a, int b) { parent_[root(a)] = root(b); }
    int root_of(const std::string& net) { return root(index_.at(net)); }
    const std::map<std::string, int>& nets() const { return index_; }

private:
    std::map<std::string, int> index_;
    std::vector<int> parent_;
};

size_t port_index(const CellLogic& cell, const std::string& net) {
    auto found = std::find(cell.ports.begin(), cell.ports.end(), net);
    return found == cell.ports.end() ? cell.ports.size() : static_cast<size_t>(found - cell.ports.begin());
}

bool is_port(const CellLogic& cell, const std::string& net) { return port_index(cell, net) < cell.ports.size(); }

// Port order first, then name order for internal nets
bool pin_order(const CellLogic& cell, const std::string& a, const std::string& b) {
    size_t ia = port_index(cell, a), ib = port_index(cell, b);
    if (ia != ib) return ia < ib;
    return a < b;
}

}  // namespace

bool CellLogic::is_rail(const std::string& net) const {
    return net == power || net == ground || net == nwell || net == pwell;
}

std::string CellLogic::describe(uint64_t row) const {
    std::string text;
    for (size_t k = 0; k < inputs.size(); ++k)
        text += (text.empty() ? "" : " ") + inputs[k] + "=" + std::to_string((row >> k) & 1);
    return text;
}

bool CellLogic::conducts(const ConductionPath& path, const std::map<std::string, Level>& levels) const {
    for (int index : path.groups) {
        const DeviceGroup& group = groups[index];
        Level gate = levels.at(group.gate);
        Level on = group.polarity == Polarity::nmos ? Level::one : Level::zero;
        if (gate != on) return false;
    }
    return true;
}

std::map<std::string, Level> CellLogic::simulate(uint64_t row) const {
    std::map<std::string, Level> levels;
    levels[power] = Level::one;
    levels[nwell] = Level::one;
    levels[ground] = Level::zero;
    levels[pwell] = Level::zero;
    for (size_t k = 0; k < inputs.size(); ++k) levels[inputs[k]] = (row >> k) & 1 ? Level::one : Level::zero;

    for (const auto& stage : stages) {
        for (const auto& input : stage.inputs) {
            if (levels.at(input) == Level::floating)
                throw InputError(file, line,
                                 "net '" + input + "' floats for " + describe(row) +
                                     " and drives a gate of stage " + std::to_string(stage.id) +
                                     "; dynamic nodes are not supported");
        }
        for (const auto& output : stage.outputs) {
            bool up = false, down = false;
            for (const auto& path : stage.pullup.at(output)) up = up || conducts(path, levels);
            for (const auto& path : stage.pulldown.at(output)) down = down || conducts(path, levels);
            if (up && down)
                throw InputError(file, line,
                                 "conflict at net '" + output + "' of stage " + std::to_string(stage.id) +
                                     ": pull-up and pull-down both conduct for " + describe(row));
            levels[output] = up ? Level::one : down ? Level::zero : Level::floating;
        }
    }
    return levels;
}

CellAnalysis start_analysis(const netlist::Subcircuit& subcircuit) {
    CellAnalysis analysis;
    CellLogic& cell = analysis.cell;
    cell.cell = subcircuit.name;
    cell.file = subcircuit.file;
    cell.line = subcircuit.line;
    cell.ports = subcircuit.ports;
    for (const auto& rail : {cell.power, cell.ground, cell.nwell, cell.pwell}) {
        if (std::find(cell.ports.begin(), cell.ports.end(), rail) == cell.ports.end())
            throw InputError(cell.file, cell.line, "subcircuit '" + cell.cell + "' has no port " + rail);
    }
    return analysis;
}

std::vector<DeviceGroup> merge_parallel(const netlist::Subcircuit& subcircuit) {
    std::vector<DeviceGroup> groups;
    std::map<std::tuple<Polarity, std::string, std::string, std::string>, size_t> index;
    for (const auto& fet : subcircuit.transistors) {
        const std::string& low = std::min(fet.drain, fet.source);
        const std::string& high = std::max(fet.drain, fet.source);
        auto key = std::make_tuple(fet.polarity, fet.gate, low, high);
        auto found = index.find(key);
        if (found == index.end()) {
            DeviceGroup group;
            group.polarity = fet.polarity;
            group.gate = fet.gate;
            group.first = fet.drain;
            group.second = fet.source;
            group.length = fet.length;
            index[key] = groups.size();
            groups.push_back(group);
            found = index.find(key);
        }
        DeviceGroup& group = groups[found->second];
        group.devices += fet.multiplier;
        group.width += fet.width * fet.multiplier;
        group.names.push_back(fet.name);
    }
    return groups;
}

void find_stages(CellAnalysis& analysis) {
    const CellLogic& cell = analysis.cell;
    std::vector<Stage>& stages = analysis.stages;
    std::map<std::string, int>& stage_of_net = analysis.stage_of_net;

    // CHANNEL-CONNECTED COMPONENTS
    UnionFind components;
    for (const auto& group : cell.groups) {
        bool first_signal = !cell.is_rail(group.first), second_signal = !cell.is_rail(group.second);
        if (first_signal) components.add(group.first);
        if (second_signal) components.add(group.second);
        if (first_signal && second_signal) components.join(components.add(group.first), components.add(group.second));
    }
    std::map<int, int> stage_of_root;
    for (const auto& [net, id] : components.nets()) {
        int root = components.root(id);
        if (!stage_of_root.count(root)) {
            stage_of_root[root] = static_cast<int>(stages.size());
            stages.emplace_back();
        }
        stages[stage_of_root[root]].nets.push_back(net);
        stage_of_net[net] = stage_of_root[root];
    }

    // Groups with both channel ends on rails belong to no stage and only load their gate
    for (size_t g = 0; g < cell.groups.size(); ++g) {
        const DeviceGroup& group = cell.groups[g];
        std::string signal = !cell.is_rail(group.first) ? group.first : group.second;
        if (cell.is_rail(signal)) continue;
        int s = stage_of_net.at(signal);
        stages[s].groups.push_back(static_cast<int>(g));
        analysis.gate_users[group.gate].insert(s);
        (group.polarity == Polarity::nmos ? stages[s].nmos : stages[s].pmos)++;
    }
}

void find_pins(CellAnalysis& analysis) {
    CellLogic& cell = analysis.cell;
    for (const auto& port : cell.ports) {
        if (cell.is_rail(port)) continue;
        if (analysis.stage_of_net.count(port)) {
            analysis.output_ports.push_back(port);
        } else if (analysis.gate_users.count(port)) {
            cell.inputs.push_back(port);
        } else {
            throw InputError(cell.file, cell.line, "port '" + port + "' reaches neither a gate nor a channel");
        }
    }
    if (cell.inputs.size() > 6)
        throw InputError(cell.file, cell.line,
                         "cell has " + std::to_string(cell.inputs.size()) + " inputs, at most 6 are supported");
}

void connect_stages(CellAnalysis& analysis) {
    const CellLogic& cell = analysis.cell;
    auto by_pin = [&](const std::string& a, const std::string& b) { return pin_order(cell, a, b); };
    for (size_t s = 0; s < analysis.stages.size(); ++s) {
        Stage& stage = analysis.stages[s];
        std::set<std::string> gates;
        for (int g : stage.groups)
            if (!cell.is_rail(cell.groups[g].gate)) gates.insert(cell.groups[g].gate);
        stage.inputs.assign(gates.begin(), gates.end());
        std::sort(stage.inputs.begin(), stage.inputs.end(), by_pin);

        for (const auto& net : stage.nets) {
            bool feeds_other = false;
            auto users = analysis.gate_users.find(net);
            if (users != analysis.gate_users.end())
                for (int user : users->second) feeds_other = feeds_other || user != static_cast<int>(s);
            if (is_port(cell, net) || feeds_other) stage.outputs.push_back(net);
        }
        std::sort(stage.outputs.begin(), stage.outputs.end(), by_pin);
    }
    for (const auto& [net, users] : analysis.gate_users) {
        if (cell.is_rail(net) || analysis.stage_of_net.count(net) ||
            std::find(cell.inputs.begin(), cell.inputs.end(), net) != cell.inputs.end())
            continue;
        throw InputError(cell.file, cell.line, "gate net '" + net + "' has no driver");
    }
}

void order_stages(CellAnalysis& analysis) {
    CellLogic& cell = analysis.cell;
    std::vector<Stage>& stages = analysis.stages;
    size_t count = stages.size();
    std::vector<std::set<size_t>> successors(count);
    std::vector<int> waiting(count, 0), level(count, 0);
    for (size_t s = 0; s < count; ++s) {
        for (const auto& input : stages[s].inputs) {
            auto driver = analysis.stage_of_net.find(input);
            if (driver == analysis.stage_of_net.end()) continue;
            if (successors[driver->second].insert(s).second) ++waiting[s];
        }
    }
    std::vector<size_t> ready, order;
    for (size_t s = 0; s < count; ++s)
        if (waiting[s] == 0) ready.push_back(s);
    while (!ready.empty()) {
        size_t s = ready.back();
        ready.pop_back();
        order.push_back(s);
        for (size_t next : successors[s]) {
            level[next] = std::max(level[next], level[s] + 1);
            if (--waiting[next] == 0) ready.push_back(next);
        }
    }
    if (order.size() != count) {
        std::vector<std::string> looped;
        for (size_t s = 0; s < count; ++s)
            if (waiting[s] > 0) looped.insert(looped.end(), stages[s].nets.begin(), stages[s].nets.end());
        throw InputError(cell.file, cell.line,
                         "stages on nets " + joined_names(looped) +
                             " form a loop (sequential, not supported)");
    }
    for (const auto& stage : stages)
        if (stage.outputs.empty())
            throw InputError(cell.file, cell.line,
                             "devices on nets " + joined_names(stage.nets) + " drive no gate and no port");
    std::sort(order.begin(), order.end(), [&](size_t a, size_t b) {
        if (level[a] != level[b]) return level[a] < level[b];
        return pin_order(cell, stages[a].outputs[0], stages[b].outputs[0]);
    });
    for (size_t position = 0; position < order.size(); ++position) {
        Stage stage = std::move(stages[order[position]]);
        stage.id = static_cast<int>(position);
        for (const auto& output : stage.outputs) cell.driver[output] = stage.id;
        cell.stages.push_back(std::move(stage));
    }
    stages.clear();
}

void find_conduction_paths(CellLogic& cell) {
    for (auto& stage : cell.stages) {
        for (const auto& output : stage.outputs) {
            for (Polarity polarity : {Polarity::pmos, Polarity::nmos}) {
                const std::string& rail = polarity == Polarity::pmos ? cell.power : cell.ground;
                auto& paths = polarity == Polarity::pmos ? stage.pullup[output] : stage.pulldown[output];
                std::vector<int> trail;
                std::set<std::string> visited{output};
                std::function<void(const std::string&)> walk = [&](const std::string& net) {
                    for (int g : stage.groups) {
                        const DeviceGroup& group = cell.groups[g];
                        if (group.polarity != polarity) continue;
                        if (group.first != net && group.second != net) continue;
                        const std::string& other = group.first == net ? group.second : group.first;
                        if (other == rail) {
                            trail.push_back(g);
                            paths.push_back({trail});
                            trail.pop_back();
                            continue;
                        }
                        if (cell.is_rail(other) || visited.count(other)) continue;
                        visited.insert(other);
                        trail.push_back(g);
                        walk(other);
                        trail.pop_back();
                        visited.erase(other);
                    }
                };
                walk(output);
            }
        }
    }
}

void find_functions(CellLogic& cell, const std::vector<std::string>& output_ports) {
    size_t rows = size_t(1) << cell.inputs.size();
    std::vector<std::map<std::string, Level>> levels;
    for (size_t row = 0; row < rows; ++row) levels.push_back(cell.simulate(row));
    for (const auto& pin : output_ports) {
        OutputPin output;
        output.pin = pin;
        uint64_t on = 0, floating = 0;
        for (size_t row = 0; row < rows; ++row) {
            Level value = levels[row].at(pin);
            output.truth_table += static_cast<char>(value);
            if (value == Level::one) on |= uint64_t(1) << row;
            if (value == Level::floating) floating |= uint64_t(1) << row;
        }
        output.function = liberty_function(on, floating, cell.inputs);
        if (floating) output.three_state = liberty_function(floating, 0, cell.inputs);
        cell.outputs.push_back(output);
    }
}

CellLogic analyse_cell(const netlist::Subcircuit& subcircuit) {
    CellAnalysis analysis = start_analysis(subcircuit);
    analysis.cell.groups = merge_parallel(subcircuit);
    find_stages(analysis);
    find_pins(analysis);
    connect_stages(analysis);
    order_stages(analysis);
    find_conduction_paths(analysis.cell);
    find_functions(analysis.cell, analysis.output_ports);
    return std::move(analysis.cell);
}

}  // namespace stackarc::logic
