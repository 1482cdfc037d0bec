#include <algorithm>
#include <atomic>
#include <cmath>
#include <filesystem>
#include <functional>
#include <iostream>
#include <map>
#include <mutex>
#include <set>
#include <thread>

#include <nlohmann/json.hpp>

#include "commands.h"
#include "csm/capacitance.h"
#include "csm/fit.h"
#include "csm/form.h"
#include "csm/model.h"
#include "csm/playback.h"
#include "csm/sweeps.h"
#include "logic/cell_logic.h"
#include "netlist/spice_reader.h"
#include "nldm/config.h"
#include "spice/measure.h"
#include "spice/runner.h"
#include "util/error.h"
#include "util/files.h"

namespace stackarc {

namespace fs = std::filesystem;
using nlohmann::json;
using namespace csm;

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

struct SweepKey {
    int stage;
    std::string input, output;
    std::map<std::string, double> held;
    bool operator<(const SweepKey& other) const {
        return std::tie(stage, input, output, held) < std::tie(other.stage, other.input, other.output, other.held);
    }
};

struct AcKey {
    SweepKey sweep;
    std::string next_output;
    std::vector<std::string> kept;  // inner nets of a chain stage, driven at AC
    std::vector<std::string> gates; // switching gates beside the input, driven at AC
    bool kept_on_axis = false;      // the kept nets forced together on the second axis
    double output_level = 0;        // V, the output's level then
    std::map<std::string, double> fixed;  // inner nets that gate the stage and are no node of the model
    bool operator<(const AcKey& other) const {
        return std::tie(sweep, next_output, kept, gates, kept_on_axis, output_level, fixed) <
               std::tie(other.sweep, other.next_output, other.kept, other.gates, other.kept_on_axis, other.output_level,
                        other.fixed);
    }
};

// One link of an edge's stage chain, with the sweep that its stage needs
struct Link {
    int stage = 0;
    std::string input, output, network;
    int depth = 0, position = 0;
    SweepKey key;
    std::vector<std::string> kept;   // empty for a single-source stage
    std::vector<std::string> gates;  // nodes of the model that gate the stage beside its input
};

struct Pending {
    ArcModel model;
    std::vector<Link> links;
    std::map<std::string, logic::Level> before;  // levels of the cell's nets before the edge
    std::map<std::string, logic::Level> after;
};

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

std::string text_at(const json& object, const char* key, const std::string& source) {
    if (!object.contains(key) || !object.at(key).is_string()) throw InputError(source, 0, std::string("missing '") + key + "'");
    return object.at(key).get<std::string>();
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

}  // namespace

int run_fit(const FitOptions& options) {
    Config config = read_config(options.config);
    const Corner& corner = config.corner(options.corner);
    Bias bias{corner.vdd, corner.temp};

    // ARCS AND NETLIST
    json arcs = read_json_file(options.arcs, "arcs file");
    std::string cell_name = text_at(arcs, "cell", options.arcs);
    std::string netlist_path = fs::absolute(text_at(arcs, "netlist", options.arcs)).string();
    if (!arcs.contains("arcs") || !arcs.at("arcs").is_array()) throw InputError(options.arcs, 0, "missing list 'arcs'");
    netlist::Subcircuit subcircuit = netlist::read_subcircuit(netlist_path, cell_name);
    logic::CellLogic cell = logic::analyse_cell(subcircuit);

    fs::path work = fs::absolute(options.work);
    SweepSetup setup;
    setup.cell = cell_name;
    setup.corner = corner;
    setup.template_dir = template_folder(options.config);
    setup.model_file = write_model_file(config, corner, setup.template_dir, work.string());
    setup.probe = probe_netlist(read_text(netlist_path), netlist_path, cell);
    setup.probe_file = (work / "csm" / corner.name / cell_name / "probe.spice").string();
    write_if_changed(setup.probe_file, setup.probe.text);

    fs::path cell_dir = fs::path(options.out).parent_path();
    fs::path failed_dir = cell_dir / "failed_csm";
    fs::remove_all(failed_dir);
    Runner runner((work / "runs" / corner.name / (cell_name + "_csm")).string(), (work / "cache").string(), options.jobs);
    std::cerr << cell_name << " at " << corner.name << ": fitting current-source models with " << runner.jobs()
              << " runs at a time\n";
    json failures = json::array();

    // MODELS AND THEIR FORMS
    auto row_of = [&](const std::map<std::string, int>& levels) {
        uint64_t row = 0;
        for (size_t k = 0; k < cell.inputs.size(); ++k)
            if (levels.at(cell.inputs[k])) row |= uint64_t(1) << k;
        return row;
    };
    std::vector<Pending> models;
    for (const auto& arc : arcs.at("arcs")) {
        std::string related = text_at(arc, "related_pin", options.arcs), pin = text_at(arc, "pin", options.arcs);
        std::string type = text_at(arc, "timing_type", options.arcs);
        const json& states = arc.at("states");
        for (size_t s = 0; s < states.size(); ++s) {
            std::map<std::string, int> side = states[s].at("side").get<std::map<std::string, int>>();
            std::string when = states[s].at("when").is_null() ? "" : states[s].at("when").get<std::string>();
            for (const auto& edge : states[s].at("edges")) {
                Pending entry;
                ArcModel& model = entry.model;
                model.related_pin = related;
                model.pin = pin;
                model.timing_type = type;
                model.state = static_cast<int>(s);
                model.side = side;
                model.when = when;
                model.input_edge = text_at(edge, "input", options.arcs);
                model.output_edge = text_at(edge, "output", options.arcs);
                model.name = model_name(cell_name, related, pin, model.state, model.input_edge);
                model.key = model_key(cell_name, related, pin, when, model.input_edge);

                std::map<std::string, int> start = side, end = side;
                start[related] = model.input_edge == "rise" ? 0 : 1;
                end[related] = 1 - start[related];
                auto before = cell.simulate(row_of(start)), after = cell.simulate(row_of(end));
                entry.before = before;
                entry.after = after;
                std::map<std::string, double> held;
                for (const auto& [pin_name, level] : start) held[pin_name] = level ? corner.vdd : 0.0;

                for (const auto& step : edge.at("chain")) {
                    Link link;
                    link.stage = step.at("stage").get<int>();
                    link.input = step.at("switching_input").get<std::string>();
                    link.output = step.at("output").get<std::string>();
                    link.network = step.at("network").get<std::string>();
                    link.depth = step.at("depth").get<int>();
                    link.position = step.at("position").get<int>();
                    link.key = {link.stage, link.input, link.output, held};
                    link.key.held.erase(link.input);
                    if (link.stage < 0 || link.stage >= static_cast<int>(cell.stages.size()))
                        throw InputError(options.arcs, 0,
                                         "chain names stage " + std::to_string(link.stage) + ", which the netlist lacks");

                    StageModel stage;
                    stage.stage = link.stage;
                    stage.input = link.input;
                    stage.output = link.output;
                    stage.network = link.network;
                    stage.depth = link.depth;
                    stage.position = link.position;
                    stage.joined_inner_nets = joined_inner_nets(cell, cell.stages[link.stage], link.output, before, after);
                    stage.form = stage.joined_inner_nets.empty() ? "single" : "chain";
                    model.stages.push_back(stage);
                    entry.links.push_back(link);
                }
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
                // a chain stage keeps every inner net of its stage as a node
                for (size_t l = 0; l < model.stages.size(); ++l) {
                    StageModel& stage = model.stages[l];
                    if (stage.form != "chain") continue;
                    const logic::Stage& logic_stage = cell.stages[stage.stage];
                    for (const auto& net : logic_stage.nets)
                        if (net != stage.output && !cell.is_rail(net)) stage.kept.push_back(net);
                    entry.links[l].kept = stage.kept;
                    // a gate that changes must be a node of the model
                    for (int index : logic_stage.groups) {
                        const auto& group = cell.groups[index];
                        if (cell.is_rail(group.gate) || is_model_node(model, l, group.gate)) continue;
                        auto level = before.at(group.gate);
                        if (level != after.at(group.gate) || level == logic::Level::floating)
                            throw InputError(options.arcs, 0, model.name + ": gate " + group.gate + " of chain stage " +
                                                                  std::to_string(stage.stage) + " changes and is no node of the model");
                    }
                }
                models.push_back(entry);
            }
        }
    }

    // STAGE SWEEPS
    // Every combinational link is swept, chain ones too, because the per-position compound law of a
    // stack is fitted from them. A three-state arc sweeps its single-source links only.
    std::map<SweepKey, size_t> sweep_index;
    std::vector<SweepKey> sweep_keys;
    for (const auto& entry : models) {
        bool combinational = entry.model.timing_type == "combinational";
        for (size_t l = 0; l < entry.links.size(); ++l) {
            const Link& link = entry.links[l];
            if (!combinational && entry.model.stages[l].form != "single") continue;
            if (!sweep_index.count(link.key)) {
                sweep_index[link.key] = sweep_keys.size();
                sweep_keys.push_back(link.key);
            }
        }
    }
    const int sweep_points = 91;
    std::vector<Deck> decks;
    for (size_t k = 0; k < sweep_keys.size(); ++k) {
        const auto& key = sweep_keys[k];
        decks.push_back(stage_dc_deck(setup, {key.stage, key.input, key.output, key.held, sweep_points},
                                      "stage" + std::to_string(key.stage) + "_dc" + std::to_string(k)));
    }
    std::map<SweepKey, StageSweep> sweeps;
    std::map<SweepKey, std::string> sweep_failure;
    auto run_failures = run_and_read(runner, decks, cell_name + " stage sweeps", failed_dir, failures,
                                     [&](size_t k, const DeckResult& result) {
        sweeps[sweep_keys[k]] = read_stage_sweep(result.lines, sweep_points, corner.vdd, decks[k].name);
    });
    for (size_t k = 0; k < decks.size(); ++k)
        if (!run_failures[k].empty()) sweep_failure[sweep_keys[k]] = run_failures[k];

    // CAPACITANCE GRIDS
    const int ac_points = 19;
    std::map<AcKey, size_t> ac_index;
    std::vector<AcKey> ac_keys;
    // An inner net that gates the stage but is no node of the model sits at a rail in the model, so
    // the grid holds it there too. Left to the stage that drives it, it followed the excited node
    // through its gate capacitance, and the conducting devices that it gates turned that into current:
    // ebufn_2's a_27_47# gave a_392_47# -1.9 fF of own capacitance with Z at VDD.
    auto fixed_gates = [&](const Pending& entry, size_t l) {
        const Link& link = entry.links[l];
        std::vector<std::string> nodes = link.gates;
        for (const auto& gate : cell.stages[link.stage].inputs)
            if (is_model_node(entry.model, l, gate)) nodes.push_back(gate);
        return held_gates(cell, cell.stages[link.stage], link.input, nodes, link.key.held, entry.before, entry.after, corner.vdd);
    };
    // a chain link also takes a grid over the input and its kept nets together, with the output at
    // its level before the edge, or at VDD/2 where a disable edge's release runs hold it
    auto ac_keys_of = [&](const Pending& entry, size_t l) {
        const Link& link = entry.links[l];
        AcKey main{link.key, l + 1 < entry.links.size() ? entry.links[l + 1].output : "", link.kept, link.gates, false, 0,
                   fixed_gates(entry, l)};
        std::vector<AcKey> keys{main};
        if (!link.kept.empty()) {
            AcKey key = main;
            key.kept_on_axis = true;
            bool held = output_held(entry.model.timing_type, link.output, entry.model.pin);
            key.output_level = held ? corner.vdd / 2 : level_before(entry, link.output, corner.vdd);
            keys.push_back(key);
        }
        return keys;
    };
    for (const auto& entry : models) {
        if (entry.model.status != "fitted") continue;
        for (size_t l = 0; l < entry.links.size(); ++l)
            for (const auto& key : ac_keys_of(entry, l))
                if (!ac_index.count(key)) {
                    ac_index[key] = ac_keys.size();
                    ac_keys.push_back(key);
                }
    }
    decks.clear();
    for (size_t k = 0; k < ac_keys.size(); ++k) {
        const auto& key = ac_keys[k];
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
        request.points = ac_points;
        decks.push_back(stage_ac_deck(setup, request, "stage" + std::to_string(key.sweep.stage) + "_ac" + std::to_string(k)));
    }
    std::map<AcKey, CapacitanceGrid> grids;
    std::map<AcKey, std::string> grid_failure;
    run_failures = run_and_read(runner, decks, cell_name + " capacitance grids", failed_dir, failures,
                                [&](size_t k, const DeckResult& result) {
        std::vector<std::string> nodes{ac_keys[k].sweep.input, ac_keys[k].sweep.output};
        nodes.insert(nodes.end(), ac_keys[k].kept.begin(), ac_keys[k].kept.end());
        nodes.insert(nodes.end(), ac_keys[k].gates.begin(), ac_keys[k].gates.end());
        grids[ac_keys[k]] = read_capacitance_grid(result.lines, ac_points, corner.vdd, nodes, decks[k].name);
    });
    for (size_t k = 0; k < decks.size(); ++k)
        if (!run_failures[k].empty()) grid_failure[ac_keys[k]] = run_failures[k];

    // LEAKAGE OF KEPT NETS
    // The output and every kept net of a chain stage are forced together, the devices from a kept
    // net to a rail are held off, and the other input pins sit at 0. Each kept net is read from a
    // sweep that holds its own rail devices off. Kept nets whose rail devices need one gate at both
    // levels (a2bb2o_1's AOI, B1 on a PMOS to VPWR and an NMOS to VGND) take separate sweeps.
    const int leak_points = 19;
    struct LeakKey {
        int stage;
        std::string output;
        std::vector<std::string> kept;
        bool operator<(const LeakKey& other) const {
            return std::tie(stage, output, kept) < std::tie(other.stage, other.output, other.kept);
        }
    };
    std::map<LeakKey, std::vector<size_t>> leak_index;  // request of each kept net
    std::vector<LeakRequest> leak_requests;
    std::vector<std::set<std::string>> leak_fixed;  // gates that some kept net of the request needs
    for (const auto& entry : models) {
        if (entry.model.status != "fitted") continue;
        for (const auto& link : entry.links) {
            if (link.kept.empty()) continue;
            LeakKey key{link.stage, link.output, link.kept};
            if (leak_index.count(key)) continue;
            size_t first = leak_requests.size();
            std::vector<size_t> request_of;
            for (const auto& net : link.kept) {
                std::map<std::string, double> off;
                for (int index : cell.stages[link.stage].groups) {
                    const auto& group = cell.groups[index];
                    bool to_rail = (group.first == net && cell.is_rail(group.second)) ||
                                   (group.second == net && cell.is_rail(group.first));
                    if (!to_rail || cell.is_rail(group.gate)) continue;
                    double level = group.polarity == netlist::Polarity::nmos ? 0.0 : corner.vdd;
                    if (off.count(group.gate) && off.at(group.gate) != level)
                        throw InputError(options.arcs, 0, "stage " + std::to_string(link.stage) + ": gate " + group.gate +
                                                              " cannot hold every device from " + net + " to a rail off");
                    off[group.gate] = level;
                }

                size_t chosen = leak_requests.size();
                for (size_t r = first; r < leak_requests.size(); ++r) {
                    bool fits = true;
                    for (const auto& [gate, level] : off)
                        if (leak_fixed[r].count(gate) && leak_requests[r].held.at(gate) != level) fits = false;
                    if (fits) {
                        chosen = r;
                        break;
                    }
                }
                if (chosen == leak_requests.size()) {
                    LeakRequest request;
                    request.stage = link.stage;
                    request.output = link.output;
                    request.kept = link.kept;
                    request.points = leak_points;
                    for (const auto& pin : cell.inputs) request.held[pin] = 0.0;
                    leak_requests.push_back(request);
                    leak_fixed.emplace_back();
                }
                for (const auto& [gate, level] : off) {
                    leak_requests[chosen].held[gate] = level;
                    leak_fixed[chosen].insert(gate);
                }
                request_of.push_back(chosen);
            }
            leak_index[key] = request_of;
        }
    }
    decks.clear();
    for (size_t k = 0; k < leak_requests.size(); ++k)
        decks.push_back(stage_leak_deck(setup, leak_requests[k], "stage" + std::to_string(leak_requests[k].stage) + "_leak" +
                                                                     std::to_string(k)));
    std::vector<LeakSweep> leak_sweeps(leak_requests.size());
    std::vector<std::string> leak_failure =
        run_and_read(runner, decks, cell_name + " leakage sweeps", failed_dir, failures, [&](size_t k, const DeckResult& result) {
            leak_sweeps[k] = read_leak_sweep(result.lines, leak_points, corner.vdd, leak_requests[k].kept.size(), decks[k].name);
        });

    // DEVICE SWEEPS
    // Each device group on a conduction path is swept in place, its gate and both channel ends
    // forced, with every other gate of its stage holding that network off.
    struct DeviceEntry {
        DeviceRequest request;
        int group = 0;
        int position = 0;  // from the stage output along its path
    };
    std::vector<DeviceEntry> devices;
    std::set<int> swept_groups;
    for (const auto& stage : cell.stages) {
        for (const auto* network : {&stage.pulldown, &stage.pullup}) {
            for (const auto& [output, paths] : *network) {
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
                        for (double step : kBottomSteps) entry.request.bottom_levels.push_back(nmos ? step : corner.vdd - step);
                        for (int index : stage.groups) {
                            const std::string& gate = cell.groups[index].gate;
                            if (gate != group.gate && !cell.is_rail(gate)) entry.request.held[gate] = nmos ? 0.0 : corner.vdd;
                        }
                        devices.push_back(entry);
                        net = other;
                    }
                }
            }
        }
    }
    decks.clear();
    for (size_t k = 0; k < devices.size(); ++k)
        decks.push_back(device_dc_deck(setup, devices[k].request, "device" + std::to_string(devices[k].group) + "_dc"));
    std::vector<std::vector<DevicePoint>> device_points(devices.size());
    std::vector<std::string> device_failure =
        run_and_read(runner, decks, cell_name + " device sweeps", failed_dir, failures, [&](size_t k, const DeckResult& result) {
            device_points[k] = read_device_sweep(result.lines, devices[k].request, decks[k].name);
        });

    // FITS
    // Compound laws of every stacked position, device laws and then the models that use them, each
    // law an independent Levenberg-Marquardt run, spread over the jobs.
    struct Compound {
        SweepKey key;
        std::string network, switching_input;
        int depth = 0, position = 0;
        FittedLaw fitted;
        std::string failure;
    };
    std::vector<Compound> compounds;
    std::set<std::pair<SweepKey, std::string>> compound_seen;
    for (const auto& entry : models) {
        if (entry.model.timing_type != "combinational" || entry.links.empty()) continue;
        const Link& link = entry.links.back();
        if (link.depth < 2 || !compound_seen.insert({link.key, link.network}).second) continue;
        compounds.push_back({link.key, link.network, link.input, link.depth, link.position, {}, ""});
    }
    parallel(compounds.size(), runner.jobs(), [&](size_t index) {
        Compound& compound = compounds[index];
        try {
            if (sweep_failure.count(compound.key)) throw RunError("stage sweep failed: " + sweep_failure.at(compound.key));
            bool pulldown = compound.network == "pulldown";
            compound.fitted = fit_network(sweeps.at(compound.key), pulldown, pulldown, true, bias);
        } catch (const RunError& error) {
            compound.failure = error.what();
        }
    });

    std::vector<FittedLaw> device_laws(devices.size());
    std::vector<double> two_point_n(devices.size(), 0);
    parallel(devices.size(), runner.jobs(), [&](size_t k) {
        if (!device_failure[k].empty()) return;
        try {
            const auto& request = devices[k].request;
            bool nmos = request.polarity == netlist::Polarity::nmos;
            std::vector<Sample> samples;
            int n = request.points;
            std::vector<double> grid_axis;
            for (int i = 0; i < n; ++i) grid_axis.push_back(corner.vdd * i / (n - 1));
            std::vector<std::vector<double>> at_rail(n, std::vector<double>(n, 0));
            double peak = 0;
            for (const auto& point : device_points[k]) peak = std::max(peak, std::fabs(point.current));
            for (size_t p = 0; p < device_points[k].size(); ++p) {
                const DevicePoint& point = device_points[k][p];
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
            double vdd = corner.vdd;
            CurveFunction curve = nmos ? CurveFunction([table](double vgs, double vds) { return interpolate(table, vgs, vds); })
                                       : CurveFunction([table, vdd](double vsg, double vsd) {
                                             return interpolate(table, vdd - vsg, vdd - vsd);
                                         });
            Extraction start = extract_start(curve, bias);
            start.law.gamma = 0.3;
            // The law above threshold is fitted to the points above the subthreshold region alone, so
            // that those points set n; then the subthreshold term alone, with the rest held, to all.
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
            device_laws[k] = {result.law, result.quality, result.evaluations, result.at_limit, result.at_bound};
            two_point_n[k] = start.two_point_n;
        } catch (const RunError& error) {
            device_failure[k] = std::string("fit failed: ") + error.what();
        }
    });

    // MODELS
    std::map<int, size_t> device_of_group;
    for (size_t k = 0; k < devices.size(); ++k) device_of_group[devices[k].group] = k;
    std::mutex mutex;
    parallel(models.size(), runner.jobs(), [&](size_t index) {
        Pending& entry = models[index];
        ArcModel& model = entry.model;
        if (model.status != "fitted") return;
        try {
            std::set<std::pair<std::string, std::string>> written;
            for (size_t l = 0; l < entry.links.size(); ++l) {
                const Link& link = entry.links[l];
                auto keys = ac_keys_of(entry, l);
                for (const auto& key : keys)
                    if (grid_failure.count(key)) throw RunError("capacitance grid failed: " + grid_failure.at(key));
                StageModel& stage = model.stages[l];
                const logic::Stage& logic_stage = cell.stages[link.stage];
                stage.capacitance = capacitance_entries(grids.at(keys[0]), cell, logic_stage, subcircuit, link.gates, written);
                // A kept net's row comes from the grid over the kept nets, indexed by its own voltage, and
                // so does a switching gate's coupling to a kept net. A held output does not move, so its
                // coupling to a kept net is indexed by that net too.
                bool held = output_held(model.timing_type, link.output, model.pin);
                if (keys.size() > 1) {
                    const CapacitanceGrid& grid = grids.at(keys[1]);
                    for (auto& item : stage.capacitance)
                        if (from_kept_grid(item.node, item.from, link.kept, link.gates, link.output, held)) {
                            item.table = table_of(grid.vin, grid.vout, grid.entry(item.node, item.from));
                            bool own_row = std::find(link.kept.begin(), link.kept.end(), item.node) != link.kept.end();
                            item.y = own_row ? item.node : item.from;
                        }
                }
                for (const auto& item : stage.capacitance) written.insert({item.node, item.from});
                if (stage.form == "chain") {
                    // every device group of the stage with its own law
                    const auto& levels = entry.before;
                    for (int group_index : logic_stage.groups) {
                        const auto& group = cell.groups[group_index];
                        auto found = device_of_group.find(group_index);
                        if (found == device_of_group.end())
                            throw RunError("device " + group.gate + " " + group.first + " " + group.second + " has no law");
                        if (!device_failure[found->second].empty())
                            throw RunError("device law of " + group.gate + " failed: " + device_failure[found->second]);
                        const DeviceRequest& request = devices[found->second].request;
                        ChainDevice device;
                        device.channel = group.polarity == netlist::Polarity::nmos ? Channel::n : Channel::p;
                        device.gate = group.gate;
                        device.top = request.top;
                        device.bottom = request.bottom == "VPWR" ? cell.power : request.bottom == "VGND" ? cell.ground : request.bottom;
                        device.gate_level = is_model_node(model, l, group.gate) ? -1
                                          : cell.is_rail(group.gate)               ? (group.gate == cell.power ? 1 : 0)
                                          : levels.at(group.gate) == logic::Level::one ? 1 : 0;
                        device.law = device_laws[found->second];
                        stage.devices.push_back(device);
                    }
                    // the leakage beside the laws: measured less what the laws of the devices to a
                    // rail carry in the same sweep
                    const auto& request_of = leak_index.at(LeakKey{link.stage, link.output, link.kept});
                    stage.leak.assign(stage.kept.size(), {});
                    for (size_t n = 0; n < stage.kept.size(); ++n) {
                        size_t leak_at = request_of.at(n);
                        if (!leak_failure[leak_at].empty()) throw RunError("leakage sweep failed: " + leak_failure[leak_at]);
                        const LeakSweep& sweep = leak_sweeps[leak_at];
                        const LeakRequest& request = leak_requests[leak_at];
                        stage.leak_volts = sweep.volts;
                        stage.leak[n] = sweep.current.at(n);
                        for (const auto& device : stage.devices) {
                            bool top = device.top == stage.kept[n], bottom = device.bottom == stage.kept[n];
                            const std::string& other = top ? device.bottom : device.top;
                            if ((!top && !bottom) || !cell.is_rail(other)) continue;
                            double rail = other == cell.power ? corner.vdd : 0.0;
                            double gate = request.held.at(device.gate);
                            for (size_t p = 0; p < sweep.volts.size(); ++p) {
                                double v = sweep.volts[p];
                                double top_to_bottom =
                                    device.channel == Channel::n
                                        ? law_current(device.law.law, Channel::n, bias, gate, top ? v : rail, top ? rail : v)
                                        : -law_current(device.law.law, Channel::p, bias, gate, top ? v : rail, top ? rail : v);
                                stage.leak[n][p] -= top ? top_to_bottom : -top_to_bottom;
                            }
                        }
                    }
                    continue;
                }
                if (sweep_failure.count(link.key)) throw RunError("stage sweep failed: " + sweep_failure.at(link.key));
                const StageSweep& sweep = sweeps.at(link.key);
                // a stage's own output edge sets its weights, and the path that turns on gives it
                bool stage_falls = link.network == "pulldown";
                stage.pulldown = fit_network(sweep, true, stage_falls, false, bias);
                stage.pullup = fit_network(sweep, false, stage_falls, false, bias);
            }
        } catch (const RunError& error) {
            std::lock_guard<std::mutex> lock(mutex);
            model.status = "failed";
            model.reason = error.what();
        }
    });

    // WRITE
    // the header names no folder, because playback's deck cache keys on this text
    std::string subcircuits = "* stackarc current-source models of " + cell_name + " at " + corner.name +
                              ", written by stackarc fit from the extracted netlist " +
                              fs::path(netlist_path).filename().string() + "\n";
    json model_list = json::array();
    int fitted = 0, not_built = 0, failed = 0;
    for (const auto& entry : models) {
        const ArcModel& model = entry.model;
        model_list.push_back(model_json(model));
        if (model.status == "fitted") {
            subcircuits += "\n" + model_subcircuit(model, bias);
            ++fitted;
        } else if (model.status == "not_built") {
            ++not_built;
        } else {
            ++failed;
            failures.push_back({{"model", model.name}, {"reason", model.reason}, {"run_folder", nullptr}});
        }
    }
    json compound_list = json::array();
    for (const auto& compound : compounds) {
        json item = {{"stage", compound.key.stage},
                     {"network", compound.network},
                     {"switching_input", compound.switching_input},
                     {"depth", compound.depth},
                     {"position", compound.position},
                     {"held", compound.key.held}};
        if (compound.failure.empty()) item.update(fitted_json(compound.fitted));
        else {
            item["failure"] = compound.failure;
            failures.push_back({{"compound", compound.switching_input}, {"reason", compound.failure}, {"run_folder", nullptr}});
        }
        compound_list.push_back(item);
    }
    json device_list = json::array();
    for (size_t k = 0; k < devices.size(); ++k) {
        const auto& group = cell.groups[devices[k].group];
        json item = {{"stage", devices[k].request.stage},
                     {"polarity", group.polarity == netlist::Polarity::nmos ? "nmos" : "pmos"},
                     {"gate", group.gate},
                     {"top", devices[k].request.top},
                     {"bottom", devices[k].request.bottom},
                     {"position", devices[k].position},
                     {"devices", group.devices},
                     {"width", group.width},
                     {"length", group.length}};
        if (device_failure[k].empty()) {
            item.update(fitted_json(device_laws[k]));
            item["two_point_n"] = two_point_n[k];
        } else {
            item["failure"] = device_failure[k];
            failures.push_back({{"device", group.gate}, {"reason", device_failure[k]}, {"run_folder", nullptr}});
        }
        device_list.push_back(item);
    }

    json out = {{"cell", cell_name},
                {"corner", corner.name},
                {"vdd", corner.vdd},
                {"temp", corner.temp},
                {"netlist", netlist_path},
                {"ports", cell.ports},
                {"power", cell.power},
                {"ground", cell.ground},
                {"nwell", cell.nwell},
                {"pwell", cell.pwell},
                {"models", model_list},
                {"compound", compound_list},
                {"device_laws", device_list},
                {"failures", failures}};
    write_if_changed((cell_dir / "csm_fitted.sp").string(), subcircuits);
    write_if_changed(options.out, out.dump(1) + "\n");
    std::cerr << cell_name << " at " << corner.name << ": " << fitted << " models fitted, " << not_built << " not built, "
              << failed << " failed, " << compounds.size() << " compound and " << devices.size() << " device laws, "
              << runner.simulated() << " decks run, " << runner.served() << " from cache\n";
    for (const auto& failure : failures) std::cerr << "  failed: " << failure.dump() << "\n";
    return 0;
}

}  // namespace stackarc
