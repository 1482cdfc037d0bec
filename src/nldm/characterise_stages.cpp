#include "nldm/characterise_stages.h"

#include <iostream>
#include <set>

#include "util/error.h"
#include "util/files.h"

namespace stackarc {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

// Charge decks ramp at the middle slew index
double capacitance_slew(const CharacteriseContext& context) { return context.base_slews[context.base_slews.size() / 2]; }

// Lists every failed pin-pair edge in failures; returns the arcs they belong to
std::set<size_t> list_failed_pair_edges(CharacteriseContext& context) {
    std::set<size_t> failed_arcs;
    const json& arc_list = context.arcs.at("arcs");
    for (const auto& pair_edge : context.pair_edges) {
        if (!pair_edge.failed) continue;
        failed_arcs.insert(pair_edge.arc);
        const json& arc = arc_list[pair_edge.arc];
        context.failures.push_back({{"related_pin", arc.at("related_pin")},
                                    {"pin", arc.at("pin")},
                                    {"timing_type", arc.at("timing_type")},
                                    {"when", nullptr},
                                    {"reason", pair_edge.reason},
                                    {"run_folder", pair_edge.run_folder.empty() ? json(nullptr) : json(pair_edge.run_folder)}});
    }
    return failed_arcs;
}

// Tables of one arc by state and output edge; adds each pin-pair edge of the arc to the
// refinement summary
std::map<size_t, std::map<RiseFall, StateTables>> arc_state_tables(CharacteriseContext& context, size_t a) {
    const json& arc = context.arcs.at("arcs")[a];
    std::map<size_t, std::map<RiseFall, StateTables>> tables;
    for (const auto& pair_edge : context.pair_edges) {
        if (pair_edge.arc != a) continue;
        context.refinement.push_back(
            {{"arc", arc.at("related_pin").get<std::string>() + "->" + arc.at("pin").get<std::string>()},
             {"input_edge", name(pair_edge.input_edge)},
             {"slews", pair_edge.slews.size()},
             {"loads", pair_edge.loads.size()},
             {"rounds", pair_edge.rounds},
             {"worst_probe_excess", pair_edge.worst_excess}});
        std::vector<StateTables> states = pair_edge_tables(context, pair_edge);
        for (size_t k = 0; k < pair_edge.tables.size(); ++k) {
            const StateEdgeTable& table = context.tables[pair_edge.tables[k]];
            tables[table.state][table.output_edge] = states[k];
        }
    }
    return tables;
}

json table_json(const Table& table) {
    return json{{"index_1", table.index_1}, {"index_2", table.index_2}, {"values", table.values}};
}

void add_timing_group(json& timing, const json& arc, TimingSense sense, const json& when, const json& sdf_cond,
                      const std::map<RiseFall, StateTables>& edges) {
    TimingType type = timing_type_of(arc.at("timing_type").get<std::string>(), "timing_type");
    json entry = {{"related_pin", arc.at("related_pin")},
                  {"pin", arc.at("pin")},
                  {"timing_type", name(type)},
                  {"timing_sense", name(sense)},
                  {"when", when},
                  {"sdf_cond", sdf_cond}};
    // a disable edge ends in Z, so its transition is a scalar 0
    for (const auto& edge : edges) {
        entry["cell_" + name(edge.first)] = table_json(edge.second.delay);
        entry[name(edge.first) + "_transition"] =
            type == TimingType::three_state_disable ? json(0) : table_json(edge.second.transition);
    }
    timing.push_back(entry);
}

}  // namespace

// ARCS
void read_cell_inputs(CharacteriseContext& context, const CharacteriseOptions& options, const Corner& corner) {
    context.arcs_path = options.arcs;
    context.arcs = read_json_file(options.arcs, "arcs file");
    const json& arcs = context.arcs;
    CellSetup& setup = context.setup;
    try {
        setup.cell = arcs.at("cell").get<std::string>();
        setup.netlist = fs::absolute(arcs.at("netlist").get<std::string>()).string();
        setup.ports = arcs.at("ports").get<std::vector<std::string>>();
        setup.power = arcs.at("power").get<std::string>();
        setup.ground = arcs.at("ground").get<std::string>();
        setup.nwell = arcs.at("nwell").get<std::string>();
        setup.pwell = arcs.at("pwell").get<std::string>();
    } catch (const json::exception& error) {
        throw InputError(options.arcs, 0, std::string("arcs file lacks a key: ") + error.what());
    }
    if (!fs::exists(setup.netlist)) throw InputError(options.arcs, 0, "netlist " + setup.netlist + " is missing");
    setup.corner = corner;
    setup.template_dir = template_folder(options.config);

    std::string geometry_path = fs::path(setup.netlist).replace_extension(".json").string();
    try {
        context.area_um2 = json::parse(read_text(geometry_path)).at("area_um2").get<double>();
    } catch (const std::exception& error) {
        throw InputError(geometry_path, 0, std::string("cell area unavailable: ") + error.what());
    }
}

// DRIVER-OFF CAPACITANCE
std::map<size_t, std::map<std::string, int>> floating_states(const CharacteriseContext& context,
                                                             const std::vector<std::string>& inputs, const std::string& pin) {
    std::string table = context.arcs.at("truth_table").at(pin);
    if (table.size() != (size_t(1) << inputs.size()))
        throw InputError(context.arcs_path, 0, "truth table of " + pin + " has " + std::to_string(table.size()) + " rows");
    std::map<size_t, std::map<std::string, int>> states;
    for (size_t row = 0; row < table.size(); ++row) {
        if (table[row] != 'Z') continue;
        for (size_t k = 0; k < inputs.size(); ++k) states[row][inputs[k]] = static_cast<int>((row >> k) & 1);
    }
    if (states.empty()) throw InputError(context.arcs_path, 0, pin + " has a three_state condition but never floats");
    return states;
}

std::vector<std::pair<double, double>> run_charge_decks(CharacteriseContext& context, const std::vector<Deck>& decks,
                                                        const std::vector<std::string>& subjects, const std::string& label) {
    auto results = context.runner->run(decks, label);
    std::vector<std::pair<double, double>> capacitances;
    for (size_t k = 0; k < decks.size(); ++k) {
        PointValues values = read_points(results[k].lines, {0}, 2);
        if (!results[k].ran || !values.values.count(0)) {
            std::string folder = (context.failed_dir / decks[k].name).string();
            context.runner->keep(decks[k], results[k], folder);
            throw RunError(context.setup.cell + ": " + subjects[k] + " failed (" +
                           (values.failed.count(0) ? values.failed[0] : results[k].message) + "), run kept in " + folder);
        }
        capacitances.push_back(capacitance_from_charges(values.values[0][0], values.values[0][1], context.setup.corner.vdd));
    }
    return capacitances;
}

// A three-state output's capacitance is measured first, because its load index is the total
// net capacitance and the capacitor placed in every table deck is the index less it.
void measure_off_capacitance(CharacteriseContext& context) {
    CellSetup& setup = context.setup;
    const std::vector<std::string> inputs = context.arcs.at("inputs").get<std::vector<std::string>>();
    for (const auto& output : context.arcs.at("outputs")) {
        if (output.at("three_state").is_null()) continue;
        std::string pin = output.at("pin");
        std::vector<Deck> decks;
        for (const auto& [row, levels] : floating_states(context, inputs, pin)) {
            decks.push_back(off_capacitance_deck(setup, pin, levels, capacitance_slew(context)));
            decks.back().name += "_" + std::to_string(row);
        }
        std::vector<std::string> subjects(decks.size(), "driver-off capacitance of " + pin);
        auto states = run_charge_decks(context, decks, subjects, setup.cell + " " + pin + " capacitance with the driver off");
        setup.own_capacitance_pf[pin] = larger_off_capacitance(states);
        std::cerr << setup.cell << ": " << pin << " has " << spice_number(setup.own_capacitance_pf[pin] * 1e3)
                  << " fF with the driver off\n";
    }
}

// STATE-EDGE TABLES
void plan_tables(CharacteriseContext& context) {
    const json& arc_list = context.arcs.at("arcs");
    for (size_t a = 0; a < arc_list.size(); ++a) {
        const json& arc = arc_list[a];
        TimingType type = timing_type_of(arc.at("timing_type").get<std::string>(), "timing_type");
        for (RiseFall edge : {RiseFall::rise, RiseFall::fall}) {
            PinPairEdge pair_edge;
            pair_edge.arc = a;
            pair_edge.input_edge = edge;
            const json& states = arc.at("states");
            for (size_t s = 0; s < states.size(); ++s) {
                for (const auto& entry : states[s].at("edges")) {
                    if (rise_fall_of(entry.at("input").get<std::string>(), "edge input") != edge) continue;
                    StateEdgeTable table;
                    table.arc = a;
                    table.state = s;
                    table.related_pin = arc.at("related_pin");
                    table.pin = arc.at("pin");
                    table.input_edge = edge;
                    table.output_edge = rise_fall_of(entry.at("output").get<std::string>(), "edge output");
                    table.side = states[s].at("side").get<std::map<std::string, int>>();
                    table.timing_type = type;
                    // an enabled output leaves Z from the other rail
                    if (type == TimingType::three_state_enable)
                        table.output_start_v = table.output_edge == RiseFall::rise ? 0.0 : context.setup.corner.vdd;
                    const json& when = states[s].at("when");
                    table.label = table.related_pin + "->" + table.pin + "/" +
                                  (when.is_null() ? "always" : when.get<std::string>()) + "/" + name(edge);
                    pair_edge.tables.push_back(context.tables.size());
                    context.tables.push_back(table);
                }
            }
            if (!pair_edge.tables.empty()) context.pair_edges.push_back(pair_edge);
        }
    }
    context.results.resize(context.tables.size());
}

// TIMING GROUPS
TimingSense sense_of(const json& state) {
    return timing_sense_of(state.at("timing_sense").get<std::string>(), "timing_sense");
}

void merge_states(CharacteriseContext& context) {
    std::set<size_t> failed_arcs = list_failed_pair_edges(context);
    const json& arc_list = context.arcs.at("arcs");
    for (size_t a = 0; a < arc_list.size(); ++a) {
        if (failed_arcs.count(a)) continue;
        const json& arc = arc_list[a];
        const json& states = arc.at("states");
        auto tables = arc_state_tables(context, a);

        // conditional arcs, one a state, where a pin pair has more than one state
        if (states.size() > 1)
            for (size_t s = 0; s < states.size(); ++s)
                add_timing_group(context.timing, arc, sense_of(states[s]), states[s].at("when"),
                                 states[s].at("sdf_cond"), tables[s]);

        // arcs without a condition, one a sense, from the slowest state at each entry
        std::vector<TimingSense> senses;
        std::vector<std::map<RiseFall, StateTables>> state_tables;
        for (size_t s = 0; s < states.size(); ++s) {
            senses.push_back(sense_of(states[s]));
            state_tables.push_back(tables[s]);
        }
        for (const auto& merged : default_arcs_by_sense(senses, state_tables))
            add_timing_group(context.timing, arc, merged.sense, nullptr, nullptr, merged.edges);
    }
}

// PIN CAPACITANCE
// Charge over the swing in every sensitising state of the pin's arcs, with the output at the
// smallest placed load and the middle slew index as ramp. The largest rise and the largest fall
// are written, because the Miller charge of a pin can differ between its states. An enable
// pin's ramp both enables and disables the driver, with the data inputs at each level.
std::vector<Deck> pin_capacitance_decks(const CharacteriseContext& context, std::vector<std::string>& pins) {
    std::vector<Deck> decks;
    for (const auto& input : context.arcs.at("inputs")) {
        std::string name = input;
        size_t before = decks.size();
        std::set<std::pair<std::string, std::map<std::string, int>>> taken;
        for (const auto& arc : context.arcs.at("arcs")) {
            if (arc.at("related_pin") != name) continue;
            for (const auto& state : arc.at("states")) {
                auto side = state.at("side").get<std::map<std::string, int>>();
                if (!taken.insert({arc.at("pin").get<std::string>(), side}).second) continue;
                Deck deck = capacitance_deck(context.setup, name, arc.at("pin"), side, context.grid.load_min_pf,
                                             capacitance_slew(context));
                deck.name += "_" + std::to_string(decks.size() - before);
                decks.push_back(deck);
                pins.push_back(name);
            }
        }
        if (decks.size() == before)
            throw RunError(context.setup.cell + ": input " + name + " has no arc, so its capacitance has no state");
    }
    return decks;
}

void measure_pin_capacitance(CharacteriseContext& context) {
    std::vector<std::string> pins;
    std::vector<Deck> decks = pin_capacitance_decks(context, pins);
    std::vector<std::string> subjects;
    for (const auto& pin : pins) subjects.push_back("capacitance of " + pin);
    auto capacitances = run_charge_decks(context, decks, subjects, context.setup.cell + " pin capacitance");
    std::map<std::string, std::vector<std::pair<double, double>>> by_pin;
    for (size_t k = 0; k < decks.size(); ++k) by_pin[pins[k]].push_back(capacitances[k]);
    list_pins(context, by_pin);
}

void list_pins(CharacteriseContext& context, const std::map<std::string, std::vector<std::pair<double, double>>>& by_pin) {
    for (const auto& [name, states] : by_pin) {
        auto value = largest_capacitance(states);
        context.pins[name] = {{"direction", "input"},
                              {"capacitance", 0.5 * (value.first + value.second)},
                              {"rise_capacitance", value.first},
                              {"fall_capacitance", value.second}};
    }
    const auto& own = context.setup.own_capacitance_pf;
    for (const auto& output : context.arcs.at("outputs")) {
        std::string name = output.at("pin");
        json pin = {{"direction", "output"}, {"function", output.at("function")}, {"three_state", output.at("three_state")}};
        if (context.max_load.count(name)) pin["max_capacitance"] = context.max_load.at(name);
        if (own.count(name)) pin["capacitance"] = own.at(name);
        context.pins[name] = pin;
    }
}

// WRITE
void write_characterisation(const CharacteriseContext& context, const std::string& out) {
    const CellSetup& setup = context.setup;
    const Runner& runner = *context.runner;
    json nldm = {{"cell", setup.cell},
                 {"corner", setup.corner.name},
                 {"area", context.area_um2},
                 {"pins", context.pins},
                 {"arcs", context.timing},
                 {"refinement", context.refinement},
                 {"failures", context.failures},
                 {"tables", context.tables.size()},
                 {"simulated_points", context.simulated_points},
                 {"simulated_decks", runner.simulated()},
                 {"cached_decks", runner.served()}};
    write_if_changed((fs::path(out).parent_path() / "failures.json").string(), context.failures.dump(1) + "\n");
    write_if_changed(out, nldm.dump(1) + "\n");
    std::cerr << setup.cell << " at " << setup.corner.name << ": " << context.tables.size() << " tables, "
              << context.timing.size() << " timing groups, " << context.failures.size() << " failed arcs, "
              << context.simulated_points << " points in " << runner.simulated() << " decks run, " << runner.served()
              << " decks from cache\n";
    for (const auto& failure : context.failures)
        std::cerr << "  failed: " << failure.at("related_pin").get<std::string>() << "->"
                  << failure.at("pin").get<std::string>() << " " << failure.at("timing_type").get<std::string>() << ": "
                  << failure.at("reason").get<std::string>() << "\n";
}

}  // namespace stackarc
