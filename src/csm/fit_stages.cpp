#include "csm/fit_stages.h"

#include <algorithm>
#include <atomic>
#include <cmath>
#include <cstdint>
#include <functional>
#include <mutex>
#include <set>
#include <thread>

#include "csm/capacitance.h"
#include "csm/fit.h"
#include "csm/form.h"
#include "spice/thresholds.h"
#include "util/error.h"

namespace stackarc::csm {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

constexpr int kFitEvaluations = 4000;     // Levenberg-Marquardt limit by count, per law
constexpr double kFloorShare = 0.01;      // floor of the relative error, as a share of the peak current
constexpr double kOffRegionWeight = 0.3;  // weight of sweep points that the model's edge never crosses
// V from the rail, for the body effect; the upper ones reach the levels at which a chain's inner
// nets rest, about 1.35 V from ground in nand4_2
const std::vector<double> kBottomSteps = {0, 0.3, 0.6, 0.9, 1.2, 1.5};
// A device law's points below this share of the peak current are judged by the log of the current,
// down to kLeakageShare, so that the subthreshold region and the leakage that set the rest state of
// a chain's inner nets weigh in the fit; kSubthresholdWeight scales their log error against the
// relative error of the others.
constexpr double kSubthresholdShare = 0.01;
constexpr double kLeakageShare = 1e-9;
constexpr double kSubthresholdWeight = 0.3;

const int kSweepPoints = 91;
const int kAcPoints = 19;
const int kLeakPoints = 19;

// Level of a stage output before the edge (V). A three-state output that floats before an enable
// edge is taken at the other rail from the one it is driven to.
double level_before(const Pending& entry, const std::string& net, double vdd) {
    logic::Level level = entry.before.at(net);
    if (level == logic::Level::floating) level = entry.after.at(net) == logic::Level::one ? logic::Level::zero : logic::Level::one;
    return level == logic::Level::one ? vdd : 0.0;
}

VoltageTable table_of(const std::vector<double>& vin, const std::vector<double>& vout,
                      const std::vector<std::vector<double>>& values) {
    return VoltageTable{vin, vout, values};
}

// Runs `work` on `jobs` threads, one index at a time
void parallel(size_t count, int jobs, const std::function<void(size_t)>& work) {
    std::atomic<size_t> next{0};
    std::vector<std::thread> threads;
    for (int t = 0; t < std::max(1, std::min<int>(jobs, static_cast<int>(count))); ++t)
        threads.emplace_back([&] {
            for (size_t index; (index = next++) < count;) work(index);
        });
    for (auto& thread : threads) thread.join();
}

// A law's samples of one network, weighted toward the points that the model's edge crosses: the
// pull-down wins while the output falls and the pull-up while it rises.
std::vector<Sample> network_samples(const StageSweep& sweep, bool pulldown, bool output_falls, double vdd) {
    std::vector<Sample> samples;
    for (size_t i = 0; i < sweep.vin.size(); ++i)
        for (size_t j = 0; j < sweep.vout.size(); ++j) {
            double down = sweep.pulldown[i][j], up = sweep.pullup[i][j];
            bool crossed = output_falls ? down >= up : up >= down;
            Sample sample;
            sample.vg = sweep.vin[i];
            sample.vd = sweep.vout[j];
            sample.vs = pulldown ? 0 : vdd;
            sample.current = pulldown ? down : up;
            sample.weight = crossed ? 1 : kOffRegionWeight;
            samples.push_back(sample);
        }
    return samples;
}

CurveFunction network_curve(const StageSweep& sweep, bool pulldown, double vdd) {
    VoltageTable table = table_of(sweep.vin, sweep.vout, pulldown ? sweep.pulldown : sweep.pullup);
    if (pulldown) return [table](double vgs, double vds) { return interpolate(table, vgs, vds); };
    return [table, vdd](double vsg, double vsd) { return interpolate(table, vdd - vsg, vdd - vsd); };
}

// A stage's network law. The single source takes the limit factor. The compound law of a stacked
// position takes none and keeps ID0 at the network's current at Vgs = Vds = VDD, as the paper
// defines it, so that only n, VD0 and the rest move.
FittedLaw fit_network(const StageSweep& sweep, bool pulldown, bool output_falls, bool compound, const Bias& bias) {
    Extraction start = extract_start(network_curve(sweep, pulldown, bias.vdd), bias);
    Law law = start.law;
    Ranges ranges = network_ranges(bias.vdd, !compound);
    if (compound) {
        ranges[6] = {};
    } else {
        law.i_limit = 2 * law.id0;
        law.k_limit = 2;
    }
    auto samples = network_samples(sweep, pulldown, output_falls, bias.vdd);
    FitResult result = fit_law(samples, pulldown ? Channel::n : Channel::p, bias, law, ranges, kFitEvaluations, kFloorShare);
    return {result.law, result.quality, result.evaluations, result.at_limit, result.at_bound};
}

// The written entries of a stage's capacitance matrix: every node's own, the input's and output's
// with each other, and each pair of nodes that a device of the stage or an extracted capacitor joins.
// A switching gate beside the input has its own entry on an earlier stage, so here it takes only its
// pairs, and none that an earlier stage of the model writes already (`earlier`).
std::vector<CapacitanceEntry> capacitance_entries(const CapacitanceGrid& grid, const logic::CellLogic& cell,
                                                  const logic::Stage& stage, const netlist::Subcircuit& subcircuit,
                                                  const std::vector<std::string>& gates,
                                                  const std::set<std::pair<std::string, std::string>>& earlier) {
    std::set<std::pair<std::string, std::string>> joined;
    auto join = [&](const std::string& a, const std::string& b) {
        joined.insert({a, b});
        joined.insert({b, a});
    };
    join(grid.nodes[0], grid.nodes[1]);
    for (int index : stage.groups) {
        const auto& group = cell.groups[index];
        join(group.gate, group.first);
        join(group.gate, group.second);
        join(group.first, group.second);
    }
    for (const auto& capacitor : subcircuit.capacitors) join(capacitor.first, capacitor.second);
    auto is_gate = [&](const std::string& net) { return std::find(gates.begin(), gates.end(), net) != gates.end(); };
    std::vector<CapacitanceEntry> entries;
    for (const auto& node : grid.nodes)
        for (const auto& from : grid.nodes) {
            bool gate = is_gate(node) || is_gate(from);
            if (gate && (node == from || earlier.count({node, from}))) continue;
            if (node == from || joined.count({node, from}))
                entries.push_back({node, from, table_of(grid.vin, grid.vout, grid.entry(node, from)), grid.nodes[0], grid.nodes[1]});
        }
    return entries;
}

// Runs the decks and hands each good result to `read`, which throws RunError for a result it cannot
// use. A deck that fails either way is kept with its log, listed, and its failure returned.
std::vector<std::string> run_and_read(Runner& runner, const std::vector<Deck>& decks, const std::string& label,
                                      const fs::path& failed_dir, json& failures,
                                      const std::function<void(size_t, const DeckResult&)>& read) {
    auto results = runner.run(decks, label);
    std::vector<std::string> failure(decks.size());
    for (size_t k = 0; k < decks.size(); ++k) {
        try {
            if (!results[k].ran) throw RunError(results[k].message);
            read(k, results[k]);
        } catch (const RunError& error) {
            std::string folder = (failed_dir / decks[k].name).string();
            runner.keep(decks[k], results[k], folder);
            failure[k] = error.what();
            failures.push_back({{"run", decks[k].name}, {"reason", error.what()}, {"run_folder", folder}});
        }
    }
    return failure;
}

// MODELS AND THEIR FORMS
uint64_t input_row(const logic::CellLogic& cell, const std::map<std::string, int>& levels) {
    uint64_t row = 0;
    for (size_t k = 0; k < cell.inputs.size(); ++k)
        if (levels.at(cell.inputs[k])) row |= uint64_t(1) << k;
    return row;
}

// One step of an edge's chain, as a link and the stage that the model writes for it
void add_link(const FitContext& context, Pending& entry, const json& step, const std::map<std::string, double>& held) {
    const logic::CellLogic& cell = context.cell;
    Link link;
    link.stage = step.at("stage").get<int>();
    link.input = step.at("switching_input").get<std::string>();
    link.output = step.at("output").get<std::string>();
    link.network = network_of(step.at("network").get<std::string>(), context.arcs_file + ": chain network");
    link.depth = step.at("depth").get<int>();
    link.position = step.at("position").get<int>();
    link.key = {link.stage, link.input, link.output, held};
    link.key.held.erase(link.input);
    if (link.stage < 0 || link.stage >= static_cast<int>(cell.stages.size()))
        throw InputError(context.arcs_file, 0, "chain names stage " + std::to_string(link.stage) + ", which the netlist lacks");

    StageModel stage;
    stage.stage = link.stage;
    stage.input = link.input;
    stage.output = link.output;
    stage.network = link.network;
    stage.depth = link.depth;
    stage.position = link.position;
    stage.joined_inner_nets = joined_inner_nets(cell, cell.stages[link.stage], link.output, entry.before, entry.after);
    stage.form = stage.joined_inner_nets.empty() ? ModelForm::single : ModelForm::chain;
    entry.model.stages.push_back(stage);
    entry.links.push_back(link);
}

// A chain stage keeps every inner net of its stage as a node, and a gate that changes must be a
// node of the model
void keep_inner_nets(const FitContext& context, Pending& entry) {
    const logic::CellLogic& cell = context.cell;
    ArcModel& model = entry.model;
    for (size_t l = 0; l < model.stages.size(); ++l) {
        StageModel& stage = model.stages[l];
        if (stage.form != ModelForm::chain) continue;
        const logic::Stage& logic_stage = cell.stages[stage.stage];
        for (const auto& net : logic_stage.nets)
            if (net != stage.output && !cell.is_rail(net)) stage.kept.push_back(net);
        entry.links[l].kept = stage.kept;
        for (int index : logic_stage.groups) {
            const auto& group = cell.groups[index];
            if (cell.is_rail(group.gate) || is_model_node(model, l, group.gate)) continue;
            auto level = entry.before.at(group.gate);
            if (level != entry.after.at(group.gate) || level == logic::Level::floating)
                throw InputError(context.arcs_file, 0, model.name + ": gate " + group.gate + " of chain stage " +
                                                           std::to_string(stage.stage) + " changes and is no node of the model");
        }
    }
}

// The model of one edge; `arc` carries the arc's pins, type and state
Pending plan_model(const FitContext& context, const ArcModel& arc, const json& edge) {
    const logic::CellLogic& cell = context.cell;
    Pending entry;
    ArcModel& model = entry.model;
    model = arc;
    model.input_edge = rise_fall_of(text_at(edge, "input", context.arcs_file), context.arcs_file + ": edge input");
    model.output_edge = rise_fall_of(text_at(edge, "output", context.arcs_file), context.arcs_file + ": edge output");
    model.name = model_name(context.cell_name, model.related_pin, model.pin, model.state, model.input_edge);
    model.key = model_key(context.cell_name, model.related_pin, model.pin, model.when, model.input_edge);

    std::map<std::string, int> start = model.side, end = model.side;
    start[model.related_pin] = model.input_edge == RiseFall::rise ? 0 : 1;
    end[model.related_pin] = 1 - start[model.related_pin];
    entry.before = cell.simulate(input_row(cell, start));
    entry.after = cell.simulate(input_row(cell, end));
    std::map<std::string, double> held;
    for (const auto& [pin_name, level] : start) held[pin_name] = level ? context.corner.vdd : 0.0;

    for (const auto& step : edge.at("chain")) add_link(context, entry, step, held);
    // gates of a stage that are nodes of the model and switch beside its input
    for (size_t l = 0; l < model.stages.size(); ++l) {
        Link& link = entry.links[l];
        for (int index : cell.stages[link.stage].groups) {
            const std::string& gate = cell.groups[index].gate;
            if (gate == link.input || cell.is_rail(gate) || !is_model_node(model, l, gate)) continue;
            if (std::find(link.gates.begin(), link.gates.end(), gate) == link.gates.end()) link.gates.push_back(gate);
        }
    }
    model.model_class = model_class(model.stages);
    model.power = cell.power;
    model.ground = cell.ground;
    model.status = "fitted";
    keep_inner_nets(context, entry);
    return entry;
}

// CAPACITANCE GRIDS
// An inner net that gates the stage but is no node of the model sits at a rail in the model, so
// the grid holds it there too. Left to the stage that drives it, it followed the excited node
// through its gate capacitance, and the conducting devices that it gates turned that into current:
// ebufn_2's a_27_47# gave a_392_47# -1.9 fF of own capacitance with Z at VDD.
std::map<std::string, double> fixed_gates(const FitContext& context, const Pending& entry, size_t l) {
    const logic::CellLogic& cell = context.cell;
    const Link& link = entry.links[l];
    std::vector<std::string> nodes = link.gates;
    for (const auto& gate : cell.stages[link.stage].inputs)
        if (is_model_node(entry.model, l, gate)) nodes.push_back(gate);
    return held_gates(cell, cell.stages[link.stage], link.input, nodes, link.key.held, entry.before, entry.after,
                      context.corner.vdd);
}

// LEAKAGE OF KEPT NETS
// Gate levels that hold every device from `net` to a rail off
std::map<std::string, double> rail_devices_off(const FitContext& context, const Link& link, const std::string& net) {
    const logic::CellLogic& cell = context.cell;
    std::map<std::string, double> off;
    for (int index : cell.stages[link.stage].groups) {
        const auto& group = cell.groups[index];
        bool to_rail = (group.first == net && cell.is_rail(group.second)) || (group.second == net && cell.is_rail(group.first));
        if (!to_rail || cell.is_rail(group.gate)) continue;
        double level = group.polarity == netlist::Polarity::nmos ? 0.0 : context.corner.vdd;
        if (off.count(group.gate) && off.at(group.gate) != level)
            throw InputError(context.arcs_file, 0, "stage " + std::to_string(link.stage) + ": gate " + group.gate +
                                                       " cannot hold every device from " + net + " to a rail off");
        off[group.gate] = level;
    }
    return off;
}

// FITS
// A device law from its sweep in place. The law above threshold is fitted to the points above the
// subthreshold region alone, so that those points set n; then the subthreshold term alone, with the
// rest held, to all.
void fit_device(FitContext& context, size_t k) {
    DeviceSweeps& devices = context.devices;
    const Bias& bias = context.bias;
    const auto& request = devices.entries[k].request;
    const auto& points = devices.points[k];
    bool nmos = request.polarity == netlist::Polarity::nmos;
    std::vector<Sample> samples;
    int n = request.points;
    std::vector<double> grid_axis;
    for (int i = 0; i < n; ++i) grid_axis.push_back(context.corner.vdd * i / (n - 1));
    std::vector<std::vector<double>> at_rail(n, std::vector<double>(n, 0));
    double peak = 0;
    for (const auto& point : points) peak = std::max(peak, std::fabs(point.current));
    for (size_t p = 0; p < points.size(); ++p) {
        const DevicePoint& point = points[p];
        if (p < static_cast<size_t>(n * n)) at_rail[p % n][p / n] = point.current;
        bool forward = nmos ? point.vtop > point.vbottom : point.vtop < point.vbottom;
        if (!forward) continue;
        double size = std::fabs(point.current);
        if (size >= kSubthresholdShare * peak)
            samples.push_back({point.vg, point.vtop, point.vbottom, point.current, 1});
        else if (size >= kLeakageShare * peak && point.current > 0)
            samples.push_back({point.vg, point.vtop, point.vbottom, point.current, kSubthresholdWeight, true});
    }
    // the first bottom level is the rail, where the paper's extraction applies
    VoltageTable table = table_of(grid_axis, grid_axis, at_rail);
    double vdd = context.corner.vdd;
    CurveFunction curve = nmos ? CurveFunction([table](double vgs, double vds) { return interpolate(table, vgs, vds); })
                               : CurveFunction([table, vdd](double vsg, double vsd) {
                                     return interpolate(table, vdd - vsg, vdd - vsd);
                                 });
    Extraction start = extract_start(curve, bias);
    start.law.gamma = 0.3;
    std::vector<Sample> strong;
    for (const auto& sample : samples)
        if (!sample.logarithmic) strong.push_back(sample);
    Channel channel = nmos ? Channel::n : Channel::p;
    FitResult first = fit_law(strong, channel, bias, start.law, device_ranges(vdd), kFitEvaluations, kFloorShare);
    Law weak = first.law;
    weak.sub_n = 1.5;
    weak.sub_vth = std::max(weak.vth0 - 0.35, 0.05);
    weak.sub_log_i0 = -8;
    weak.sub_cut = 4;
    FitResult result = fit_law(samples, channel, bias, weak, subthreshold_ranges(vdd), kFitEvaluations, kFloorShare);
    result.evaluations += first.evaluations;
    result.at_limit = result.at_limit || first.at_limit;
    for (const auto& name : first.at_bound) result.at_bound.push_back(name);
    devices.laws[k] = {result.law, result.quality, result.evaluations, result.at_limit, result.at_bound};
    devices.two_point_n[k] = start.two_point_n;
}

// MODELS
// Every device group of a chain stage with its own law
void add_chain_devices(const FitContext& context, const Pending& entry, size_t l, const std::map<int, size_t>& device_of_group,
                       StageModel& stage) {
    const logic::CellLogic& cell = context.cell;
    const DeviceSweeps& devices = context.devices;
    const auto& levels = entry.before;
    for (int group_index : cell.stages[entry.links[l].stage].groups) {
        const auto& group = cell.groups[group_index];
        auto found = device_of_group.find(group_index);
        if (found == device_of_group.end())
            throw RunError("device " + group.gate + " " + group.first + " " + group.second + " has no law");
        if (!devices.failure[found->second].empty())
            throw RunError("device law of " + group.gate + " failed: " + devices.failure[found->second]);
        const DeviceRequest& request = devices.entries[found->second].request;
        ChainDevice device;
        device.channel = group.polarity == netlist::Polarity::nmos ? Channel::n : Channel::p;
        device.gate = group.gate;
        device.top = request.top;
        device.bottom = request.bottom == "VPWR" ? cell.power : request.bottom == "VGND" ? cell.ground : request.bottom;
        device.gate_level = is_model_node(entry.model, l, group.gate) ? -1
                          : cell.is_rail(group.gate)                     ? (group.gate == cell.power ? 1 : 0)
                          : levels.at(group.gate) == logic::Level::one   ? 1 : 0;
        device.law = devices.laws[found->second];
        stage.devices.push_back(device);
    }
}

// The leakage beside the laws: measured less what the laws of the devices to a rail carry in the
// same sweep
void add_chain_leakage(const FitContext& context, const Link& link, StageModel& stage) {
    const logic::CellLogic& cell = context.cell;
    const LeakSweeps& leak = context.leak;
    const auto& request_of = leak.index.at(LeakKey{link.stage, link.output, link.kept});
    stage.leak.assign(stage.kept.size(), {});
    for (size_t n = 0; n < stage.kept.size(); ++n) {
        size_t leak_at = request_of.at(n);
        if (!leak.failure[leak_at].empty()) throw RunError("leakage sweep failed: " + leak.failure[leak_at]);
        const LeakSweep& sweep = leak.sweeps[leak_at];
        const LeakRequest& request = leak.requests[leak_at];
        stage.leak_volts = sweep.volts;
        stage.leak[n] = sweep.current.at(n);
        for (const auto& device : stage.devices) {
            bool top = device.top == stage.kept[n], bottom = device.bottom == stage.kept[n];
            const std::string& other = top ? device.bottom : device.top;
            if ((!top && !bottom) || !cell.is_rail(other)) continue;
            double rail = other == cell.power ? context.corner.vdd : 0.0;
            double gate = request.held.at(device.gate);
            for (size_t p = 0; p < sweep.volts.size(); ++p) {
                double v = sweep.volts[p];
                double top_to_bottom =
                    device.channel == Channel::n
                        ? law_current(device.law.law, Channel::n, context.bias, gate, top ? v : rail, top ? rail : v)
                        : -law_current(device.law.law, Channel::p, context.bias, gate, top ? v : rail, top ? rail : v);
                stage.leak[n][p] -= top ? top_to_bottom : -top_to_bottom;
            }
        }
    }
}

// The capacitance of link l. A kept net's row comes from the grid over the kept nets, indexed by its
// own voltage, and so does a switching gate's coupling to a kept net. A held output does not move, so
// its coupling to a kept net is indexed by that net too.
void add_capacitance(const FitContext& context, const Pending& entry, size_t l,
                     std::set<std::pair<std::string, std::string>>& written, StageModel& stage) {
    const Link& link = entry.links[l];
    auto keys = capacitance_keys(context, entry, l);
    for (const auto& key : keys)
        if (context.grid_failure.count(key)) throw RunError("capacitance grid failed: " + context.grid_failure.at(key));
    const logic::Stage& logic_stage = context.cell.stages[link.stage];
    stage.capacitance = capacitance_entries(context.grids.at(keys[0]), context.cell, logic_stage, context.subcircuit, link.gates,
                                            written);
    bool held = output_held(entry.model.timing_type, link.output, entry.model.pin);
    if (keys.size() > 1) {
        const CapacitanceGrid& grid = context.grids.at(keys[1]);
        for (auto& item : stage.capacitance)
            if (from_kept_grid(item.node, item.from, link.kept, link.gates, link.output, held)) {
                item.table = table_of(grid.vin, grid.vout, grid.entry(item.node, item.from));
                bool own_row = std::find(link.kept.begin(), link.kept.end(), item.node) != link.kept.end();
                item.y = own_row ? item.node : item.from;
            }
    }
    for (const auto& item : stage.capacitance) written.insert({item.node, item.from});
}

// The stages of one fitted model; throws RunError with the reason it fails
void build_model(const FitContext& context, Pending& entry, const std::map<int, size_t>& device_of_group) {
    ArcModel& model = entry.model;
    std::set<std::pair<std::string, std::string>> written;
    for (size_t l = 0; l < entry.links.size(); ++l) {
        const Link& link = entry.links[l];
        StageModel& stage = model.stages[l];
        add_capacitance(context, entry, l, written, stage);
        if (stage.form == ModelForm::chain) {
            add_chain_devices(context, entry, l, device_of_group, stage);
            add_chain_leakage(context, link, stage);
            continue;
        }
        if (context.sweep_failure.count(link.key)) throw RunError("stage sweep failed: " + context.sweep_failure.at(link.key));
        const StageSweep& sweep = context.sweeps.at(link.key);
        // a stage's own output edge sets its weights, and the path that turns on gives it
        bool stage_falls = link.network == Network::pulldown;
        stage.pulldown = fit_network(sweep, true, stage_falls, false, context.bias);
        stage.pullup = fit_network(sweep, false, stage_falls, false, context.bias);
    }
}

// WRITE
json compound_list(FitContext& context) {
    json list = json::array();
    for (const auto& compound : context.compounds) {
        json item = {{"stage", compound.key.stage},
                     {"network", name(compound.network)},
                     {"switching_input", compound.switching_input},
                     {"depth", compound.depth},
                     {"position", compound.position},
                     {"held", compound.key.held}};
        if (compound.failure.empty()) item.update(fitted_json(compound.fitted));
        else {
            item["failure"] = compound.failure;
            context.failures.push_back({{"compound", compound.switching_input}, {"reason", compound.failure}, {"run_folder", nullptr}});
        }
        list.push_back(item);
    }
    return list;
}

json device_list(FitContext& context) {
    const DeviceSweeps& devices = context.devices;
    json list = json::array();
    for (size_t k = 0; k < devices.entries.size(); ++k) {
        const auto& group = context.cell.groups[devices.entries[k].group];
        const DeviceRequest& request = devices.entries[k].request;
        json item = {{"stage", request.stage},
                     {"polarity", group.polarity == netlist::Polarity::nmos ? "nmos" : "pmos"},
                     {"gate", group.gate},
                     {"top", request.top},
                     {"bottom", request.bottom},
                     {"position", devices.entries[k].position},
                     {"devices", group.devices},
                     {"width", group.width},
                     {"length", group.length}};
        if (devices.failure[k].empty()) {
            item.update(fitted_json(devices.laws[k]));
            item["two_point_n"] = devices.two_point_n[k];
        } else {
            item["failure"] = devices.failure[k];
            context.failures.push_back({{"device", group.gate}, {"reason", devices.failure[k]}, {"run_folder", nullptr}});
        }
        list.push_back(item);
    }
    return list;
}

}  // namespace

std::string text_at(const json& object, const char* key, const std::string& source) {
    if (!object.contains(key) || !object.at(key).is_string()) throw InputError(source, 0, std::string("missing '") + key + "'");
    return object.at(key).get<std::string>();
}

// MODELS AND THEIR FORMS
void plan_models(FitContext& context, const json& arcs) {
    for (const auto& arc : arcs.at("arcs")) {
        ArcModel model;
        model.related_pin = text_at(arc, "related_pin", context.arcs_file);
        model.pin = text_at(arc, "pin", context.arcs_file);
        model.timing_type = timing_type_of(text_at(arc, "timing_type", context.arcs_file), context.arcs_file + ": timing_type");
        const json& states = arc.at("states");
        for (size_t s = 0; s < states.size(); ++s) {
            model.state = static_cast<int>(s);
            model.side = states[s].at("side").get<std::map<std::string, int>>();
            model.when = states[s].at("when").is_null() ? "" : states[s].at("when").get<std::string>();
            for (const auto& edge : states[s].at("edges")) context.models.push_back(plan_model(context, model, edge));
        }
    }
}

// STAGE SWEEPS
// Every combinational link is swept, chain ones too, because the per-position compound law of a
// stack is fitted from them. A three-state arc sweeps its single-source links only.
std::vector<SweepKey> stage_sweep_keys(const FitContext& context) {
    std::set<SweepKey> seen;
    std::vector<SweepKey> keys;
    for (const auto& entry : context.models) {
        bool combinational = entry.model.timing_type == TimingType::combinational;
        for (size_t l = 0; l < entry.links.size(); ++l) {
            const Link& link = entry.links[l];
            if (!combinational && entry.model.stages[l].form != ModelForm::single) continue;
            if (seen.insert(link.key).second) keys.push_back(link.key);
        }
    }
    return keys;
}

void run_stage_sweeps(FitContext& context, Runner& runner) {
    std::vector<SweepKey> keys = stage_sweep_keys(context);
    std::vector<Deck> decks;
    for (size_t k = 0; k < keys.size(); ++k) {
        const auto& key = keys[k];
        decks.push_back(stage_dc_deck(context.setup, {key.stage, key.input, key.output, key.held, kSweepPoints},
                                      "stage" + std::to_string(key.stage) + "_dc" + std::to_string(k)));
    }
    auto failure = run_and_read(runner, decks, context.cell_name + " stage sweeps", context.failed_dir, context.failures,
                                [&](size_t k, const DeckResult& result) {
        context.sweeps[keys[k]] = read_stage_sweep(result.lines, kSweepPoints, context.corner.vdd, decks[k].name);
    });
    for (size_t k = 0; k < decks.size(); ++k)
        if (!failure[k].empty()) context.sweep_failure[keys[k]] = failure[k];
}

// CAPACITANCE GRIDS
// A chain link also takes a grid over the input and its kept nets together, with the output at its
// level before the edge, or at VDD/2 where a disable edge's release runs hold it.
std::vector<AcKey> capacitance_keys(const FitContext& context, const Pending& entry, size_t l) {
    const Link& link = entry.links[l];
    AcKey main{link.key, l + 1 < entry.links.size() ? entry.links[l + 1].output : "", link.kept, link.gates, false, 0,
               fixed_gates(context, entry, l)};
    std::vector<AcKey> keys{main};
    if (!link.kept.empty()) {
        AcKey key = main;
        key.kept_on_axis = true;
        bool held = output_held(entry.model.timing_type, link.output, entry.model.pin);
        key.output_level = held ? kHeldOutputShare * context.corner.vdd : level_before(entry, link.output, context.corner.vdd);
        keys.push_back(key);
    }
    return keys;
}

void run_capacitance_grids(FitContext& context, Runner& runner) {
    std::set<AcKey> seen;
    std::vector<AcKey> keys;
    for (const auto& entry : context.models) {
        if (entry.model.status != "fitted") continue;
        for (size_t l = 0; l < entry.links.size(); ++l)
            for (const auto& key : capacitance_keys(context, entry, l))
                if (seen.insert(key).second) keys.push_back(key);
    }
    std::vector<Deck> decks;
    for (size_t k = 0; k < keys.size(); ++k) {
        const auto& key = keys[k];
        AcRequest request;
        request.stage = key.sweep.stage;
        request.input = key.sweep.input;
        request.output = key.sweep.output;
        request.next_output = key.next_output;
        request.kept = key.kept;
        request.gates = key.gates;
        request.kept_on_axis = key.kept_on_axis;
        request.output_level = key.output_level;
        request.held = key.sweep.held;
        request.held.insert(key.fixed.begin(), key.fixed.end());
        request.points = kAcPoints;
        decks.push_back(stage_ac_deck(context.setup, request, "stage" + std::to_string(key.sweep.stage) + "_ac" + std::to_string(k)));
    }
    auto failure = run_and_read(runner, decks, context.cell_name + " capacitance grids", context.failed_dir, context.failures,
                                [&](size_t k, const DeckResult& result) {
        std::vector<std::string> nodes{keys[k].sweep.input, keys[k].sweep.output};
        nodes.insert(nodes.end(), keys[k].kept.begin(), keys[k].kept.end());
        nodes.insert(nodes.end(), keys[k].gates.begin(), keys[k].gates.end());
        context.grids[keys[k]] = read_capacitance_grid(result.lines, kAcPoints, context.corner.vdd, nodes, decks[k].name);
    });
    for (size_t k = 0; k < decks.size(); ++k)
        if (!failure[k].empty()) context.grid_failure[keys[k]] = failure[k];
}

// LEAKAGE OF KEPT NETS
// The output and every kept net of a chain stage are forced together, the devices from a kept
// net to a rail are held off, and the other input pins sit at 0. Each kept net is read from a
// sweep that holds its own rail devices off. Kept nets whose rail devices need one gate at both
// levels (a2bb2o_1's AOI, B1 on a PMOS to VPWR and an NMOS to VGND) take separate sweeps.
void plan_leakage(FitContext& context) {
    LeakSweeps& leak = context.leak;
    std::vector<std::set<std::string>> fixed(leak.requests.size());  // gates that some kept net of the request needs
    for (const auto& entry : context.models) {
        if (entry.model.status != "fitted") continue;
        for (const auto& link : entry.links) {
            if (link.kept.empty()) continue;
            LeakKey key{link.stage, link.output, link.kept};
            if (leak.index.count(key)) continue;
            size_t first = leak.requests.size();
            std::vector<size_t> request_of;
            for (const auto& net : link.kept) {
                std::map<std::string, double> off = rail_devices_off(context, link, net);
                size_t chosen = leak.requests.size();
                for (size_t r = first; r < leak.requests.size(); ++r) {
                    bool fits = true;
                    for (const auto& [gate, level] : off)
                        if (fixed[r].count(gate) && leak.requests[r].held.at(gate) != level) fits = false;
                    if (fits) {
                        chosen = r;
                        break;
                    }
                }
                if (chosen == leak.requests.size()) {
                    LeakRequest request;
                    request.stage = link.stage;
                    request.output = link.output;
                    request.kept = link.kept;
                    request.points = kLeakPoints;
                    for (const auto& pin : context.cell.inputs) request.held[pin] = 0.0;
                    leak.requests.push_back(request);
                    fixed.emplace_back();
                }
                for (const auto& [gate, level] : off) {
                    leak.requests[chosen].held[gate] = level;
                    fixed[chosen].insert(gate);
                }
                request_of.push_back(chosen);
            }
            leak.index[key] = request_of;
        }
    }
}

void run_leakage_sweeps(FitContext& context, Runner& runner) {
    plan_leakage(context);
    LeakSweeps& leak = context.leak;
    std::vector<Deck> decks;
    for (size_t k = 0; k < leak.requests.size(); ++k)
        decks.push_back(stage_leak_deck(context.setup, leak.requests[k],
                                        "stage" + std::to_string(leak.requests[k].stage) + "_leak" + std::to_string(k)));
    leak.sweeps.assign(leak.requests.size(), {});
    leak.failure = run_and_read(runner, decks, context.cell_name + " leakage sweeps", context.failed_dir, context.failures,
                                [&](size_t k, const DeckResult& result) {
        leak.sweeps[k] = read_leak_sweep(result.lines, kLeakPoints, context.corner.vdd, leak.requests[k].kept.size(), decks[k].name);
    });
}

// DEVICE SWEEPS
// Each device group on a conduction path is swept in place, its gate and both channel ends
// forced, with every other gate of its stage holding that network off.
void plan_devices(FitContext& context) {
    const logic::CellLogic& cell = context.cell;
    std::vector<DeviceEntry>& devices = context.devices.entries;
    std::set<int> swept_groups;
    for (const auto& stage : cell.stages)
        for (const auto* network : {&stage.pulldown, &stage.pullup})
            for (const auto& [output, paths] : *network)
                for (const auto& path : paths) {
                    std::string net = output;
                    for (size_t i = 0; i < path.groups.size(); ++i) {
                        const auto& group = cell.groups[path.groups[i]];
                        std::string other = group.first == net ? group.second : group.first;
                        if (!swept_groups.insert(path.groups[i]).second) {
                            net = other;
                            continue;
                        }
                        bool nmos = group.polarity == netlist::Polarity::nmos;
                        DeviceEntry entry;
                        entry.group = path.groups[i];
                        entry.position = static_cast<int>(i) + 1;
                        entry.request.stage = stage.id;
                        entry.request.polarity = group.polarity;
                        entry.request.gate = group.gate;
                        entry.request.top = net;
                        entry.request.bottom = other == cell.power ? "VPWR" : other == cell.ground ? "VGND" : other;
                        for (double step : kBottomSteps)
                            entry.request.bottom_levels.push_back(nmos ? step : context.corner.vdd - step);
                        for (int index : stage.groups) {
                            const std::string& gate = cell.groups[index].gate;
                            if (gate != group.gate && !cell.is_rail(gate)) entry.request.held[gate] = nmos ? 0.0 : context.corner.vdd;
                        }
                        devices.push_back(entry);
                        net = other;
                    }
                }
}

void run_device_sweeps(FitContext& context, Runner& runner) {
    plan_devices(context);
    DeviceSweeps& devices = context.devices;
    std::vector<Deck> decks;
    for (const auto& entry : devices.entries)
        decks.push_back(device_dc_deck(context.setup, entry.request, "device" + std::to_string(entry.group) + "_dc"));
    devices.points.assign(devices.entries.size(), {});
    devices.failure = run_and_read(runner, decks, context.cell_name + " device sweeps", context.failed_dir, context.failures,
                                   [&](size_t k, const DeckResult& result) {
        devices.points[k] = read_device_sweep(result.lines, devices.entries[k].request, decks[k].name);
    });
}

// FITS
// Compound laws of every stacked position, device laws and then the models that use them, each
// law an independent Levenberg-Marquardt run, spread over the jobs.
void fit_compounds(FitContext& context, int jobs) {
    std::set<std::pair<SweepKey, Network>> seen;
    for (const auto& entry : context.models) {
        if (entry.model.timing_type != TimingType::combinational || entry.links.empty()) continue;
        const Link& link = entry.links.back();
        if (link.depth < 2 || !seen.insert({link.key, link.network}).second) continue;
        context.compounds.push_back({link.key, link.network, link.input, link.depth, link.position, {}, ""});
    }
    parallel(context.compounds.size(), jobs, [&](size_t index) {
        Compound& compound = context.compounds[index];
        try {
            if (context.sweep_failure.count(compound.key))
                throw RunError("stage sweep failed: " + context.sweep_failure.at(compound.key));
            bool pulldown = compound.network == Network::pulldown;
            compound.fitted = fit_network(context.sweeps.at(compound.key), pulldown, pulldown, true, context.bias);
        } catch (const RunError& error) {
            compound.failure = error.what();
        }
    });
}

void fit_device_laws(FitContext& context, int jobs) {
    DeviceSweeps& devices = context.devices;
    devices.laws.assign(devices.entries.size(), {});
    devices.two_point_n.assign(devices.entries.size(), 0);
    parallel(devices.entries.size(), jobs, [&](size_t k) {
        if (!devices.failure[k].empty()) return;
        try {
            fit_device(context, k);
        } catch (const RunError& error) {
            devices.failure[k] = std::string("fit failed: ") + error.what();
        }
    });
}

// MODELS
void build_models(FitContext& context, int jobs) {
    std::map<int, size_t> device_of_group;
    for (size_t k = 0; k < context.devices.entries.size(); ++k) device_of_group[context.devices.entries[k].group] = k;
    std::mutex mutex;
    parallel(context.models.size(), jobs, [&](size_t index) {
        Pending& entry = context.models[index];
        if (entry.model.status != "fitted") return;
        try {
            build_model(context, entry, device_of_group);
        } catch (const RunError& error) {
            std::lock_guard<std::mutex> lock(mutex);
            entry.model.status = "failed";
            entry.model.reason = error.what();
        }
    });
}

// WRITE
FitOutputs fit_outputs(FitContext& context) {
    FitOutputs outputs;
    // the header names no folder, because playback's deck cache keys on this text
    outputs.subcircuits = "* stackarc current-source models of " + context.cell_name + " at " + context.corner.name +
                          ", written by stackarc fit from the extracted netlist " +
                          fs::path(context.netlist_path).filename().string() + "\n";
    json model_list = json::array();
    for (const auto& entry : context.models) {
        const ArcModel& model = entry.model;
        model_list.push_back(model_json(model));
        if (model.status == "fitted") {
            outputs.subcircuits += "\n" + model_subcircuit(model, context.bias);
            ++outputs.fitted;
        } else if (model.status == "not_built") {
            ++outputs.not_built;
        } else {
            ++outputs.failed;
            context.failures.push_back({{"model", model.name}, {"reason", model.reason}, {"run_folder", nullptr}});
        }
    }
    json compounds = compound_list(context);
    json devices = device_list(context);

    const logic::CellLogic& cell = context.cell;
    outputs.document = {{"cell", context.cell_name},
                        {"corner", context.corner.name},
                        {"vdd", context.corner.vdd},
                        {"temp", context.corner.temp},
                        {"netlist", context.netlist_path},
                        {"ports", cell.ports},
                        {"power", cell.power},
                        {"ground", cell.ground},
                        {"nwell", cell.nwell},
                        {"pwell", cell.pwell},
                        {"models", model_list},
                        {"compound", compounds},
                        {"device_laws", devices},
                        {"failures", context.failures}};
    return outputs;
}

}  // namespace stackarc::csm
