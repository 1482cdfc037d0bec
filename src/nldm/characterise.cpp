#include "nldm/characterise.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "commands.h"
#include "spice/measure.h"
#include "util/error.h"
#include "util/files.h"

namespace stackarc {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

constexpr double kRampStart = 20e-12;      // flat part before the input ramp (s)
constexpr int kPointsPerDeck = 40;         // keeps decks short enough to share the cores
constexpr int kStopDoublings = 2;
constexpr double kSettledShare = 0.1;      // output must end within 10% of VDD of its rail

double full_ramp_ns(double slew_ns) { return slew_ns / 0.6; }

double stop_ns(double slew_ns, double load_pf, const Estimate& estimate) {
    return kRampStart * 1e9 + full_ramp_ns(slew_ns) + 2.5 * estimate.at(load_pf) + 0.1;
}

// The held output releases within a few hundred ps of the input's end at every load
double disable_stop_ns(double slew_ns) { return kRampStart * 1e9 + full_ramp_ns(slew_ns) + 0.5; }

bool is_disable(const StateEdgeTable& series) { return series.timing_type == "three_state_disable"; }

struct PinPairEdge {
    size_t arc = 0;
    std::string input_edge;
    std::vector<size_t> series;          // one per state
    std::vector<double> slews;           // ns
    std::vector<double> loads;           // pF
    bool failed = false;
    std::string reason;
    std::string run_folder;
    double worst_excess = 0;             // worst probe error over its bound, after refinement
    int rounds = 0;
};

using Key = std::pair<double, double>;

struct StateEdgeResults {
    std::map<Key, PointResult> points;
    Estimate estimate;        // slowest input, for the stop time
    Estimate fast_estimate;   // fastest input, for the time step
    double max_load_pf = 0;
    bool failed = false;
    std::string reason;
    std::string run_folder;
};

double midpoint(double a, double b) { return 0.5 * (a + b); }

Table table_of(const PinPairEdge& group, const StateEdgeResults& data, bool delay) {
    Table table;
    table.index_1 = group.slews;
    table.index_2 = group.loads;
    for (double slew : group.slews) {
        std::vector<double> row;
        for (double load : group.loads) {
            const auto& point = data.points.at({slew, load});
            row.push_back(delay ? point.delay_ns : point.transition_ns);
        }
        table.values.push_back(row);
    }
    return table;
}

json table_json(const Table& table) {
    return json{{"index_1", table.index_1}, {"index_2", table.index_2}, {"values", table.values}};
}

}  // namespace

double expected_transition_ns(const Estimate& fast, const Estimate& slow, double slew_ns, double load_pf, double fastest_ns,
                              double slowest_ns) {
    double share = std::clamp((slew_ns - fastest_ns) / (slowest_ns - fastest_ns), 0.0, 1.0);
    return fast.at(load_pf) + share * (slow.at(load_pf) - fast.at(load_pf));
}

// DECKS
Deck table_deck(const CellSetup& setup, const StateEdgeTable& series, const std::vector<std::vector<double>>& points,
                const std::string& name) {
    const double vdd = setup.corner.vdd;
    bool input_rises = series.input_edge == "rise";
    bool output_rises = series.output_edge == "rise";
    std::string point_template = read_template(setup.template_dir, "table_point.sp");

    std::string lines;
    for (size_t k = 0; k < points.size(); ++k) {
        double slew = points[k][0], load = points[k][1], stop = points[k][2];
        double transition_guess = points[k].size() > 3 ? points[k][3] : 0.05;
        double step = max_step_s(transition_guess);
        auto fields = edge_measure_fields(series.pin, input_rises, output_rises, vdd);
        fields.insert({{"SLEW", spice_number(slew * 1e-9)},
                       {"LOAD", spice_number(placed_load_pf(setup, series.pin, load) * 1e-12)},
                       {"TSTEP", spice_number(step)},
                       {"TSTOP", spice_number(stop * 1e-9)},
                       {"T_SETTLED", spice_number(stop * 0.999e-9)},
                       {"TMAX", spice_number(step)},
                       {"INPUT", series.related_pin},
                       {"ID", std::to_string(k)}});
        lines += fill_template(point_template, fields, "table_point.sp");
    }

    Deck deck;
    deck.name = name;
    deck.text = fill_template(read_template(setup.template_dir, "table.sp"),
                              {{"CELL", setup.cell},
                               {"ARC", series.label},
                               {"MODEL_FILE", setup.model_file},
                               {"NETLIST", setup.netlist},
                               {"TEMP", spice_number(setup.corner.temp)},
                               {"PORTS", port_list(setup)},
                               {"VDD", spice_number(vdd)},
                               {"INPUT", series.related_pin},
                               {"V_START", input_rises ? "0" : spice_number(vdd)},
                               {"V_END", input_rises ? spice_number(vdd) : "0"},
                               {"SIDE_SOURCES", side_sources(setup, series.side)},
                               {"OUTPUT", series.pin},
                               {"OUTPUT_START", series.output_start_v < 0 ? ""
                                                    : ".ic v(" + series.pin + ")=" + spice_number(series.output_start_v)},
                               {"POINTS", lines}},
                              "table.sp");
    deck.includes = {setup.model_file, setup.netlist};
    return deck;
}

double placed_load_pf(const CellSetup& setup, const std::string& pin, double load_pf) {
    auto own = setup.own_capacitance_pf.find(pin);
    double placed = load_pf - (own == setup.own_capacitance_pf.end() ? 0.0 : own->second);
    if (!(placed > 0))
        throw RunError("load index " + spice_number(load_pf) + " pF of " + pin + " is not above the pin's own capacitance");
    return placed;
}

Deck disable_deck(const CellSetup& setup, const StateEdgeTable& series, const std::vector<std::vector<double>>& points,
                  const std::string& name) {
    const double vdd = setup.corner.vdd;
    bool input_rises = series.input_edge == "rise";
    std::string point_template = read_template(setup.template_dir, "disable_point.sp");
    std::string lines;
    for (size_t k = 0; k < points.size(); ++k) {
        double slew = points[k][0], stop = points[k][2];
        double step = std::clamp(slew * 1e-9 / 20.0, 0.5e-12, 1e-12);
        lines += fill_template(point_template,
                               {{"SLEW", spice_number(slew * 1e-9)},
                                {"TSTEP", spice_number(step)},
                                {"TSTOP", spice_number(stop * 1e-9)},
                                {"TMAX", spice_number(step)},
                                {"T_BEFORE", spice_number(kRampStart * 0.95)},
                                {"T_SETTLED", spice_number(stop * 0.999e-9)},
                                {"INPUT", series.related_pin},
                                {"INPUT_EDGE", input_rises ? "rise" : "fall"},
                                {"V_HALF", spice_number(vdd * 0.5)},
                                {"ID", std::to_string(k)}},
                               "disable_point.sp");
    }
    Deck deck;
    deck.name = name;
    deck.text = fill_template(read_template(setup.template_dir, "disable.sp"),
                              {{"CELL", setup.cell},
                               {"ARC", series.label},
                               {"MODEL_FILE", setup.model_file},
                               {"NETLIST", setup.netlist},
                               {"TEMP", spice_number(setup.corner.temp)},
                               {"PORTS", port_list(setup)},
                               {"VDD", spice_number(vdd)},
                               {"INPUT", series.related_pin},
                               {"V_START", input_rises ? "0" : spice_number(vdd)},
                               {"V_END", input_rises ? spice_number(vdd) : "0"},
                               {"SIDE_SOURCES", side_sources(setup, series.side)},
                               {"OUTPUT", series.pin},
                               {"V_HOLD", spice_number(0.5 * vdd)},
                               {"POINTS", lines}},
                              "disable.sp");
    deck.includes = {setup.model_file, setup.netlist};
    return deck;
}

std::string disable_point_failure(const std::vector<double>& measures) {
    if (measures.size() != 3) return std::to_string(measures.size()) + " measures where 3 are read";
    double delay = measures[0], before = measures[1], end = measures[2];
    if (!std::isfinite(before) || !(std::fabs(before) > 0)) return "no output current before the edge";
    if (!(std::fabs(end) <= 0.1 * std::fabs(before)))
        return "output current never fell to 10% of its value before the edge (" + spice_number(std::fabs(end / before) * 100) +
               "% at the stop time)";
    if (!std::isfinite(delay)) return "disable delay is not a number";
    return "";
}

// Fields of a charge deck: one pin ramped up and back down, each long after the other has settled
static std::map<std::string, std::string> charge_deck_fields(const CellSetup& setup, const std::map<std::string, int>& levels,
                                                             double slew_ns) {
    double ramp = full_ramp_ns(slew_ns) * 1e-9;
    double rise = 0.1e-9, fall = rise + ramp + 5e-9, stop = fall + ramp + 5e-9;
    double step = max_step_s(0.05);
    return {{"CELL", setup.cell},
            {"MODEL_FILE", setup.model_file},
            {"NETLIST", setup.netlist},
            {"TEMP", spice_number(setup.corner.temp)},
            {"PORTS", port_list(setup)},
            {"VDD", spice_number(setup.corner.vdd)},
            {"T_RISE", spice_number(rise)},
            {"T_RISE_END", spice_number(rise + ramp)},
            {"T_FALL", spice_number(fall)},
            {"T_FALL_END", spice_number(fall + ramp)},
            {"SIDE_SOURCES", side_sources(setup, levels)},
            {"TSTEP", spice_number(step)},
            {"TSTOP", spice_number(stop)},
            {"TMAX", spice_number(step)}};
}

Deck off_capacitance_deck(const CellSetup& setup, const std::string& output, const std::map<std::string, int>& levels,
                          double slew_ns) {
    auto fields = charge_deck_fields(setup, levels, slew_ns);
    fields["OUTPUT"] = output;
    Deck deck;
    deck.name = "off_capacitance_" + output;
    deck.text = fill_template(read_template(setup.template_dir, "off_capacitance.sp"), fields, "off_capacitance.sp");
    deck.includes = {setup.model_file, setup.netlist};
    return deck;
}

double larger_off_capacitance(const std::vector<std::pair<double, double>>& states) {
    if (states.empty()) throw RunError("no driver-off state to take an output capacitance from");
    double larger = 0;
    for (const auto& [rise, fall] : states) {
        if (!(rise > 0) || !(fall > 0)) throw RunError("driver-off capacitance is not positive");
        larger = std::max(larger, 0.5 * (rise + fall));
    }
    return larger;
}

Deck capacitance_deck(const CellSetup& setup, const std::string& input, const std::string& output,
                      const std::map<std::string, int>& side, double load_pf, double slew_ns) {
    auto fields = charge_deck_fields(setup, side, slew_ns);
    fields.insert({{"INPUT", input}, {"OUTPUT", output}, {"LOAD", spice_number(load_pf * 1e-12)}});
    Deck deck;
    deck.name = "capacitance_" + input;
    deck.text = fill_template(read_template(setup.template_dir, "capacitance.sp"), fields, "capacitance.sp");
    deck.includes = {setup.model_file, setup.netlist};
    return deck;
}

// A slow input with a small load lets the output pass 50% before the input does, so the cell
// delay may be negative. The transition may not.
std::string point_failure(const std::vector<double>& measures, double final_level_v, double vdd) {
    if (measures.size() != 3) return std::to_string(measures.size()) + " measures where 3 are read";
    double delay = measures[0], transition = measures[1], level = measures[2];
    if (!(std::fabs(level - final_level_v) <= kSettledShare * vdd))
        return "output at " + spice_number(level) + " V at the stop time";
    if (!std::isfinite(delay)) return "cell delay is not a number";
    if (!(transition > 0) || !std::isfinite(transition)) return "non-positive transition";
    return "";
}

std::pair<double, double> largest_capacitance(const std::vector<std::pair<double, double>>& states) {
    if (states.empty()) throw RunError("no state to take a pin capacitance from");
    std::pair<double, double> largest = states.front();
    for (const auto& state : states) {
        largest.first = std::max(largest.first, state.first);
        largest.second = std::max(largest.second, state.second);
    }
    return largest;
}

std::map<std::string, double> output_max_loads(const std::vector<std::pair<std::string, double>>& per_table) {
    std::map<std::string, double> loads;
    for (const auto& [pin, load] : per_table) {
        if (!(load > 0)) throw RunError("maximum load of " + pin + " is not positive (" + spice_number(load) + " pF)");
        auto found = loads.find(pin);
        if (found == loads.end() || load < found->second) loads[pin] = load;
    }
    return loads;
}

std::vector<SenseTables> default_arcs_by_sense(const std::vector<std::string>& senses,
                                               const std::vector<std::map<std::string, StateTables>>& states) {
    if (senses.size() != states.size())
        throw std::invalid_argument("default_arcs_by_sense: " + std::to_string(senses.size()) + " senses for " +
                                    std::to_string(states.size()) + " states");
    for (const auto& sense : senses)
        if (sense != "positive_unate" && sense != "negative_unate")
            throw std::invalid_argument("default_arcs_by_sense: a state's sense is '" + sense + "', not positive_unate or negative_unate");
    std::vector<SenseTables> arcs;
    for (std::string sense : {"positive_unate", "negative_unate"}) {
        std::map<std::string, std::vector<StateTables>> by_edge;
        for (size_t s = 0; s < states.size(); ++s) {
            if (senses[s] != sense) continue;
            for (const auto& edge : states[s]) by_edge[edge.first].push_back(edge.second);
        }
        if (by_edge.empty()) continue;
        SenseTables arc{sense, {}};
        for (const auto& edge : by_edge) arc.edges[edge.first] = slowest_state(edge.second);
        arcs.push_back(arc);
    }
    return arcs;
}

std::pair<double, double> capacitance_from_charges(double charge_rise, double charge_fall, double vdd) {
    // the source delivers charge on the rise and takes it back on the fall, so i(Vin) integrates
    // negative on the rise and positive on the fall
    if (!(charge_rise < 0) || !(charge_fall > 0))
        throw RunError("pin charge has the wrong sign (rise " + std::to_string(charge_rise) + " C, fall " +
                       std::to_string(charge_fall) + " C)");
    return {-charge_rise / vdd * 1e12, charge_fall / vdd * 1e12};
}

// COMMAND
int run_characterise(const CharacteriseOptions& options) {
    Config config = read_config(options.config);
    const Corner& corner = config.corner(options.corner);
    const Grid& grid = config.grid;

    // ARCS
    json arcs = read_json_file(options.arcs, "arcs file");
    CellSetup setup;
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
    double area = 0;
    try {
        area = json::parse(read_text(geometry_path)).at("area_um2").get<double>();
    } catch (const std::exception& error) {
        throw InputError(geometry_path, 0, std::string("cell area unavailable: ") + error.what());
    }

    // MODELS
    fs::path work = fs::absolute(options.work);
    setup.model_file = write_model_file(config, corner, setup.template_dir, work.string());

    fs::path cell_dir = fs::path(options.out).parent_path();
    fs::path failed_dir = cell_dir / "failed";
    fs::remove_all(failed_dir);
    Runner runner((work / "runs" / corner.name / setup.cell).string(), (work / "cache").string(), options.jobs);
    std::cerr << setup.cell << " at " << corner.name << ": characterising with " << runner.jobs() << " ngspice runs at a time\n";

    // DRIVER-OFF CAPACITANCE
    // A three-state output's capacitance is measured first, because its load index is the total
    // net capacitance and the capacitor placed in every table deck is the index less it.
    const std::vector<std::string> inputs = arcs.at("inputs").get<std::vector<std::string>>();
    const std::vector<double> base_slews = geometric_axis(grid.slew_min_ns, grid.slew_max_ns, grid.base_points);
    const double capacitance_slew = base_slews[base_slews.size() / 2];
    for (const auto& output : arcs.at("outputs")) {
        if (output.at("three_state").is_null()) continue;
        std::string pin = output.at("pin");
        std::string table = arcs.at("truth_table").at(pin);
        if (table.size() != (size_t(1) << inputs.size()))
            throw InputError(options.arcs, 0, "truth table of " + pin + " has " + std::to_string(table.size()) + " rows");
        std::vector<Deck> decks;
        for (size_t row = 0; row < table.size(); ++row) {
            if (table[row] != 'Z') continue;
            std::map<std::string, int> levels;
            for (size_t k = 0; k < inputs.size(); ++k) levels[inputs[k]] = static_cast<int>((row >> k) & 1);
            decks.push_back(off_capacitance_deck(setup, pin, levels, capacitance_slew));
            decks.back().name += "_" + std::to_string(row);
        }
        if (decks.empty()) throw InputError(options.arcs, 0, pin + " has a three_state condition but never floats");
        auto results = runner.run(decks, setup.cell + " " + pin + " capacitance with the driver off");
        std::vector<std::pair<double, double>> states;
        for (size_t k = 0; k < decks.size(); ++k) {
            PointValues values = read_points(results[k].lines, {0}, 2);
            if (!results[k].ran || !values.values.count(0)) {
                std::string folder = (failed_dir / decks[k].name).string();
                runner.keep(decks[k], results[k], folder);
                throw RunError(setup.cell + ": driver-off capacitance of " + pin + " failed (" +
                               (values.failed.count(0) ? values.failed[0] : results[k].message) + "), run kept in " + folder);
            }
            states.push_back(capacitance_from_charges(values.values[0][0], values.values[0][1], corner.vdd));
        }
        setup.own_capacitance_pf[pin] = larger_off_capacitance(states);
        std::cerr << setup.cell << ": " << pin << " has " << spice_number(setup.own_capacitance_pf[pin] * 1e3)
                  << " fF with the driver off\n";
    }

    // SERIES AND GROUPS
    std::vector<StateEdgeTable> series;
    std::vector<PinPairEdge> groups;
    json failures = json::array();
    const json& arc_list = arcs.at("arcs");
    for (size_t a = 0; a < arc_list.size(); ++a) {
        const json& arc = arc_list[a];
        std::string type = arc.at("timing_type");
        for (std::string edge : {"rise", "fall"}) {
            PinPairEdge group;
            group.arc = a;
            group.input_edge = edge;
            const json& states = arc.at("states");
            for (size_t s = 0; s < states.size(); ++s) {
                for (const auto& entry : states[s].at("edges")) {
                    if (entry.at("input") != edge) continue;
                    StateEdgeTable item;
                    item.arc = a;
                    item.state = s;
                    item.related_pin = arc.at("related_pin");
                    item.pin = arc.at("pin");
                    item.input_edge = edge;
                    item.output_edge = entry.at("output");
                    item.side = states[s].at("side").get<std::map<std::string, int>>();
                    item.timing_type = type;
                    // an enabled output leaves Z from the other rail
                    if (type == "three_state_enable") item.output_start_v = item.output_edge == "rise" ? 0.0 : corner.vdd;
                    const json& when = states[s].at("when");
                    item.label = item.related_pin + "->" + item.pin + "/" + (when.is_null() ? "always" : when.get<std::string>()) + "/" + edge;
                    group.series.push_back(series.size());
                    series.push_back(item);
                }
            }
            if (!group.series.empty()) groups.push_back(group);
        }
    }
    std::vector<StateEdgeResults> data(series.size());
    int simulated_points = 0;

    auto fail_group_of_series = [&](size_t index, const std::string& reason, const std::string& folder) {
        for (auto& group : groups)
            if (std::find(group.series.begin(), group.series.end(), index) != group.series.end() && !group.failed) {
                group.failed = true;
                group.reason = series[index].label + ": " + reason;
                group.run_folder = folder;
            }
    };

    // Runs a set of points per series, doubling the stop time of a failed point at most twice
    // A disable point does not depend on the load, so the points of one slew share one simulation
    auto run_points = [&](const std::map<size_t, std::vector<std::vector<double>>>& requests, const std::string& label) {
        std::map<size_t, std::vector<std::vector<double>>> pending = requests;
        for (int attempt = 0; attempt <= kStopDoublings && !pending.empty(); ++attempt) {
            struct Owner {
                size_t series;
                std::vector<std::vector<double>> simulated;               // one per deck point
                std::vector<std::vector<std::vector<double>>> requested;  // the requests each deck point serves
            };
            std::vector<Deck> decks;
            std::vector<Owner> owners;
            for (const auto& [index, points] : pending) {
                std::vector<std::vector<double>> simulated;
                std::vector<std::vector<std::vector<double>>> requested;
                std::map<double, size_t> by_slew;
                for (const auto& point : points) {
                    if (is_disable(series[index])) {
                        auto found = by_slew.find(point[0]);
                        if (found != by_slew.end()) {
                            requested[found->second].push_back(point);
                            continue;
                        }
                        by_slew[point[0]] = simulated.size();
                    }
                    simulated.push_back(point);
                    requested.push_back({point});
                }
                for (size_t first = 0; first < simulated.size(); first += kPointsPerDeck) {
                    size_t last = std::min(simulated.size(), first + kPointsPerDeck);
                    Owner owner{index, {simulated.begin() + first, simulated.begin() + last},
                                {requested.begin() + first, requested.begin() + last}};
                    std::string name = label + "_s" + std::to_string(index) + "_a" + std::to_string(attempt) + "_c" +
                                       std::to_string(first / kPointsPerDeck);
                    decks.push_back(is_disable(series[index]) ? disable_deck(setup, series[index], owner.simulated, name)
                                                              : table_deck(setup, series[index], owner.simulated, name));
                    owners.push_back(owner);
                }
            }
            auto results = runner.run(decks, setup.cell + " " + label + (attempt ? " retry " + std::to_string(attempt) : ""));
            for (size_t d = 0; d < decks.size(); ++d)
                if (!results[d].cached) simulated_points += static_cast<int>(owners[d].simulated.size());
            std::map<size_t, std::vector<std::vector<double>>> retry;
            for (size_t d = 0; d < decks.size(); ++d) {
                size_t index = owners[d].series;
                const auto& chunk = owners[d].simulated;
                std::vector<int> ids(chunk.size());
                for (size_t k = 0; k < chunk.size(); ++k) ids[k] = static_cast<int>(k);
                PointValues values = read_points(results[d].lines, ids, 3);
                if (!results[d].ran) {
                    for (auto& id : ids) values.failed[id] = results[d].message;
                    values.values.clear();
                }
                for (size_t k = 0; k < chunk.size(); ++k) {
                    int id = static_cast<int>(k);
                    std::string why;
                    PointResult result;
                    if (values.values.count(id)) {
                        const auto& v = values.values[id];
                        if (is_disable(series[index])) {
                            why = disable_point_failure(v);
                            result = {v[0] * 1e9, 0.0};
                        } else {
                            double final_level = series[index].output_edge == "rise" ? corner.vdd : 0.0;
                            why = point_failure(v, final_level, corner.vdd);
                            result = {v[0] * 1e9, v[1] * 1e9};
                        }
                    } else {
                        why = values.failed.count(id) ? values.failed[id] : "no result";
                    }
                    for (const auto& point : owners[d].requested[k]) {
                        if (why.empty()) {
                            data[index].points[{point[0], point[1]}] = result;
                        } else if (attempt < kStopDoublings) {
                            auto again = point;
                            again[2] *= 2;
                            retry[index].push_back(again);
                        }
                    }
                    if (why.empty() || attempt < kStopDoublings) continue;
                    std::string folder = (failed_dir / decks[d].name).string();
                    runner.keep(decks[d], results[d], folder);
                    data[index].failed = true;
                    data[index].reason = "slew " + spice_number(chunk[k][0]) + " ns, load " + spice_number(chunk[k][1]) + " pF: " +
                                         why + " after " + std::to_string(kStopDoublings) + " stop doublings";
                    data[index].run_folder = folder;
                }
            }
            pending = retry;
        }
    };

    // MAXIMUM LOAD
    // Two loads at the slowest input give a line of output transition against load; one more run
    // at the load that line predicts for the transition limit corrects it. The same two loads at
    // the fastest input give the line that sets the time step, because the slow line overstates
    // a fast edge at small loads several times.
    double slowest = grid.slew_max_ns;
    double fastest = grid.slew_min_ns;
    double limit = grid.max_output_transition_ns;
    const double probe_small = 0.004, probe_large = 0.2;
    {
        std::map<size_t, std::vector<std::vector<double>>> requests;
        Estimate generous{0.5, 10.0};
        // the probes are placed loads, so a three-state pin's index adds its own capacitance
        auto own = [&](size_t s) {
            auto found = setup.own_capacitance_pf.find(series[s].pin);
            return found == setup.own_capacitance_pf.end() ? 0.0 : found->second;
        };
        for (size_t s = 0; s < series.size(); ++s)
            if (!is_disable(series[s]))
                for (double slew : {slowest, fastest})
                    for (double load : {probe_small, probe_large})
                        requests[s].push_back({slew, own(s) + load, stop_ns(slew, own(s) + load, generous)});
        run_points(requests, "maxload1");
        requests.clear();
        auto line = [&](size_t s, double slew) {
            double small_load = own(s) + probe_small, large_load = own(s) + probe_large;
            const auto& small = data[s].points.at({slew, small_load});
            const auto& large = data[s].points.at({slew, large_load});
            double slope = (large.transition_ns - small.transition_ns) / (large_load - small_load);
            return Estimate{small.transition_ns - slope * small_load, slope};
        };
        for (size_t s = 0; s < series.size(); ++s) {
            if (data[s].failed || is_disable(series[s])) continue;
            Estimate slow = line(s, slowest);
            Estimate fast = line(s, fastest);
            double intercept = slow.intercept_ns;
            double slope = slow.slope_ns_per_pf;
            if (!(slope > 0) || !(fast.slope_ns_per_pf > 0)) {
                data[s].failed = true;
                data[s].reason = "output transition does not grow with load";
                continue;
            }
            data[s].fast_estimate = fast;
            data[s].estimate = {std::max(intercept, 0.0), slope};
            data[s].max_load_pf = (limit - intercept) / slope;
            requests[s].push_back({slowest, data[s].max_load_pf, stop_ns(slowest, data[s].max_load_pf, data[s].estimate)});
        }
        run_points(requests, "maxload2");
        for (size_t s = 0; s < series.size(); ++s) {
            if (data[s].failed || is_disable(series[s])) continue;
            double load = data[s].max_load_pf;
            double transition = data[s].points.at({slowest, load}).transition_ns;
            double intercept = data[s].estimate.intercept_ns;
            data[s].max_load_pf = load * (limit - intercept) / (transition - intercept);
            data[s].estimate.slope_ns_per_pf = (transition - intercept) / load;
        }
    }
    for (size_t s = 0; s < series.size(); ++s)
        if (data[s].failed) fail_group_of_series(s, data[s].reason, data[s].run_folder);

    // BASE GRID
    std::vector<std::pair<std::string, double>> table_loads;
    for (size_t s = 0; s < series.size(); ++s)
        if (!data[s].failed && !is_disable(series[s])) table_loads.emplace_back(series[s].pin, data[s].max_load_pf);
    std::map<std::string, double> max_load = output_max_loads(table_loads);
    for (auto& group : groups) {
        if (group.failed) continue;
        const std::string& pin = series[group.series.front()].pin;
        if (!max_load.count(pin)) {
            group.failed = true;
            group.reason = series[group.series.front()].label + ": no table of " + pin + " gave a maximum load";
            continue;
        }
        auto own = setup.own_capacitance_pf.find(pin);
        double smallest = grid.load_min_pf + (own == setup.own_capacitance_pf.end() ? 0.0 : own->second);
        group.slews = base_slews;
        group.loads = geometric_axis(smallest, max_load.at(pin), grid.base_points);
    }

    // ROUNDS
    // Each round simulates the grid points and grid-cell centres not yet run, then adds a row or a
    // column through every cell whose centre interpolation misses, until no cell misses or an axis
    // has its maximum number of points.
    for (int round = 1;; ++round) {
        std::map<size_t, std::vector<std::vector<double>>> requests;
        for (auto& group : groups) {
            if (group.failed) continue;
            std::vector<Key> needed;
            for (double slew : group.slews)
                for (double load : group.loads) needed.push_back({slew, load});
            for (size_t i = 0; i + 1 < group.slews.size(); ++i)
                for (size_t j = 0; j + 1 < group.loads.size(); ++j)
                    needed.push_back({midpoint(group.slews[i], group.slews[i + 1]), midpoint(group.loads[j], group.loads[j + 1])});
            for (size_t s : group.series)
                for (const auto& key : needed)
                    if (!data[s].points.count(key)) {
                        if (is_disable(series[s])) {
                            requests[s].push_back({key.first, key.second, disable_stop_ns(key.first)});
                            continue;
                        }
                        const Estimate& estimate = data[s].estimate;
                        double step_guess = expected_transition_ns(data[s].fast_estimate, estimate, key.first, key.second,
                                                                   fastest, slowest);
                        requests[s].push_back({key.first, key.second, stop_ns(key.first, key.second, estimate), step_guess});
                    }
        }
        if (requests.empty()) break;
        run_points(requests, "round" + std::to_string(round));
        for (size_t s = 0; s < series.size(); ++s)
            if (data[s].failed) fail_group_of_series(s, data[s].reason, data[s].run_folder);

        bool grew = false;
        for (auto& group : groups) {
            if (group.failed) continue;
            group.rounds = round;
            std::vector<ProbedTable> probed;
            for (size_t s : group.series) {
                for (bool delay : {true, false}) {
                    ProbedTable entry{table_of(group, data[s], delay), {}};
                    for (size_t i = 0; i + 1 < group.slews.size(); ++i) {
                        std::vector<double> row;
                        for (size_t j = 0; j + 1 < group.loads.size(); ++j) {
                            const auto& probe = data[s].points.at({midpoint(group.slews[i], group.slews[i + 1]),
                                                                   midpoint(group.loads[j], group.loads[j + 1])});
                            row.push_back(delay ? probe.delay_ns : probe.transition_ns);
                        }
                        entry.centres.push_back(row);
                    }
                    probed.push_back(entry);
                }
            }
            Refinement plan = plan_refinement(probed, grid.probe_pct, grid.probe_ps, grid.max_points);
            group.worst_excess = plan.worst_excess;
            const auto& new_slews = plan.new_slews;
            const auto& new_loads = plan.new_loads;
            if (new_slews.empty() && new_loads.empty()) continue;
            group.slews.insert(group.slews.end(), new_slews.begin(), new_slews.end());
            group.loads.insert(group.loads.end(), new_loads.begin(), new_loads.end());
            std::sort(group.slews.begin(), group.slews.end());
            std::sort(group.loads.begin(), group.loads.end());
            grew = true;
        }
        if (!grew) break;
    }

    // REFINEMENT LIMIT
    for (auto& group : groups) {
        if (group.failed || group.worst_excess <= 1.0) continue;
        group.failed = true;
        std::ostringstream reason;
        reason << "interpolation still misses a centre probe by " << group.worst_excess
               << " times the bound of " << grid.probe_pct << "% or " << grid.probe_ps << " ps with "
               << group.slews.size() << " by " << group.loads.size() << " points";
        group.reason = series[group.series.front()].related_pin + "->" + series[group.series.front()].pin + "/" +
                       group.input_edge + ": " + reason.str();
    }

    // TIMING GROUPS
    json timing = json::array();
    json refinement = json::array();
    std::set<size_t> failed_arcs;
    for (const auto& group : groups) {
        if (!group.failed) continue;
        failed_arcs.insert(group.arc);
        const json& arc = arc_list[group.arc];
        failures.push_back({{"related_pin", arc.at("related_pin")},
                            {"pin", arc.at("pin")},
                            {"timing_type", arc.at("timing_type")},
                            {"when", nullptr},
                            {"reason", group.reason},
                            {"run_folder", group.run_folder.empty() ? json(nullptr) : json(group.run_folder)}});
    }
    for (size_t a = 0; a < arc_list.size(); ++a) {
        const json& arc = arc_list[a];
        if (failed_arcs.count(a)) continue;
        const std::string type = arc.at("timing_type");
        const json& states = arc.at("states");

        // tables[state][output edge]
        std::map<size_t, std::map<std::string, StateTables>> tables;
        for (const auto& group : groups) {
            if (group.arc != a) continue;
            refinement.push_back({{"arc", arc.at("related_pin").get<std::string>() + "->" + arc.at("pin").get<std::string>()},
                                  {"input_edge", group.input_edge},
                                  {"slews", group.slews.size()},
                                  {"loads", group.loads.size()},
                                  {"rounds", group.rounds},
                                  {"worst_probe_excess", group.worst_excess}});
            for (size_t s : group.series) {
                StateTables entry;
                entry.label = series[s].label;
                entry.delay = table_of(group, data[s], true);
                entry.transition = table_of(group, data[s], false);
                tables[series[s].state][series[s].output_edge] = entry;
            }
        }

        auto add_group = [&](const std::string& sense, const json& when, const json& sdf_cond,
                             const std::map<std::string, StateTables>& edges) {
            json entry = {{"related_pin", arc.at("related_pin")},
                          {"pin", arc.at("pin")},
                          {"timing_type", type},
                          {"timing_sense", sense},
                          {"when", when},
                          {"sdf_cond", sdf_cond}};
            // a disable edge ends in Z, so its transition is a scalar 0
            for (const auto& edge : edges) {
                entry["cell_" + edge.first] = table_json(edge.second.delay);
                entry[edge.first + "_transition"] =
                    type == "three_state_disable" ? json(0) : table_json(edge.second.transition);
            }
            timing.push_back(entry);
        };

        // conditional arcs, one a state, where a pin pair has more than one state
        if (states.size() > 1)
            for (size_t s = 0; s < states.size(); ++s)
                add_group(states[s].at("timing_sense"), states[s].at("when"), states[s].at("sdf_cond"), tables[s]);

        // arcs without a condition, one a sense, from the slowest state at each entry
        std::vector<std::string> senses;
        std::vector<std::map<std::string, StateTables>> state_tables;
        for (size_t s = 0; s < states.size(); ++s) {
            senses.push_back(states[s].at("timing_sense"));
            state_tables.push_back(tables[s]);
        }
        for (const auto& merged : default_arcs_by_sense(senses, state_tables))
            add_group(merged.sense, nullptr, nullptr, merged.edges);
    }

    // PIN CAPACITANCE
    // Charge over the swing in every sensitising state of the pin's arcs, with the output at the
    // smallest placed load and the middle slew index as ramp. The largest rise and the largest fall
    // are written, because the Miller charge of a pin can differ between its states. An enable
    // pin's ramp both enables and disables the driver, with the data inputs at each level.
    json pins = json::object();
    std::vector<Deck> capacitance_decks;
    std::vector<std::string> capacitance_pins;
    for (const auto& input : arcs.at("inputs")) {
        std::string name = input;
        size_t before = capacitance_decks.size();
        std::set<std::pair<std::string, std::map<std::string, int>>> taken;
        for (const auto& arc : arc_list) {
            if (arc.at("related_pin") != name) continue;
            for (const auto& state : arc.at("states")) {
                auto side = state.at("side").get<std::map<std::string, int>>();
                if (!taken.insert({arc.at("pin").get<std::string>(), side}).second) continue;
                Deck deck = capacitance_deck(setup, name, arc.at("pin"), side, grid.load_min_pf, capacitance_slew);
                deck.name += "_" + std::to_string(capacitance_decks.size() - before);
                capacitance_decks.push_back(deck);
                capacitance_pins.push_back(name);
            }
        }
        if (capacitance_decks.size() == before)
            throw RunError(setup.cell + ": input " + name + " has no arc, so its capacitance has no state");
    }
    auto capacitance_results = runner.run(capacitance_decks, setup.cell + " pin capacitance");
    std::map<std::string, std::vector<std::pair<double, double>>> by_pin;
    for (size_t k = 0; k < capacitance_decks.size(); ++k) {
        PointValues values = read_points(capacitance_results[k].lines, {0}, 2);
        if (!capacitance_results[k].ran || !values.values.count(0)) {
            std::string folder = (failed_dir / capacitance_decks[k].name).string();
            runner.keep(capacitance_decks[k], capacitance_results[k], folder);
            throw RunError(setup.cell + ": capacitance of " + capacitance_pins[k] + " failed (" +
                           (values.failed.count(0) ? values.failed[0] : capacitance_results[k].message) + "), run kept in " + folder);
        }
        by_pin[capacitance_pins[k]].push_back(capacitance_from_charges(values.values[0][0], values.values[0][1], corner.vdd));
    }
    for (const auto& [name, states] : by_pin) {
        auto value = largest_capacitance(states);
        pins[name] = {{"direction", "input"},
                      {"capacitance", 0.5 * (value.first + value.second)},
                      {"rise_capacitance", value.first},
                      {"fall_capacitance", value.second}};
    }
    for (const auto& output : arcs.at("outputs")) {
        std::string name = output.at("pin");
        json pin = {{"direction", "output"}, {"function", output.at("function")}, {"three_state", output.at("three_state")}};
        if (max_load.count(name)) pin["max_capacitance"] = max_load[name];
        if (setup.own_capacitance_pf.count(name)) pin["capacitance"] = setup.own_capacitance_pf.at(name);
        pins[name] = pin;
    }

    // WRITE
    json out = {{"cell", setup.cell},
                {"corner", corner.name},
                {"area", area},
                {"pins", pins},
                {"arcs", timing},
                {"refinement", refinement},
                {"failures", failures},
                {"tables", series.size()},
                {"simulated_points", simulated_points},
                {"simulated_decks", runner.simulated()},
                {"cached_decks", runner.served()}};
    write_if_changed((cell_dir / "failures.json").string(), failures.dump(1) + "\n");
    write_if_changed(options.out, out.dump(1) + "\n");
    std::cerr << setup.cell << " at " << corner.name << ": " << series.size() << " tables, " << timing.size()
              << " timing groups, " << failures.size() << " failed arcs, " << simulated_points << " points in "
              << runner.simulated() << " decks run, " << runner.served() << " decks from cache\n";
    for (const auto& failure : failures)
        std::cerr << "  failed: " << failure.at("related_pin").get<std::string>() << "->" << failure.at("pin").get<std::string>()
                  << " " << failure.at("timing_type").get<std::string>() << ": " << failure.at("reason").get<std::string>() << "\n";
    return 0;
}

}  // namespace stackarc
