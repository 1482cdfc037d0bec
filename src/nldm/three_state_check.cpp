#include "nldm/three_state_check.h"

#include <cmath>
#include <filesystem>
#include <iostream>
#include <set>
#include <sstream>
#include <tuple>

#include "nldm/characterise.h"
#include "nldm/config.h"
#include "spice/deck.h"
#include "spice/measure.h"
#include "spice/runner.h"
#include "util/error.h"
#include "util/files.h"

namespace stackarc {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

constexpr double kStart = 50e-12;  // flat input before the ramp (s)

Table table_from(const json& entry, const std::string& where) {
    try {
        Table table;
        table.index_1 = entry.at("index_1").get<std::vector<double>>();
        table.index_2 = entry.at("index_2").get<std::vector<double>>();
        table.values = entry.at("values").get<std::vector<std::vector<double>>>();
        if (table.index_1.size() < 2 || table.index_2.size() < 2 || table.values.size() != table.index_1.size())
            throw InputError(where, 0, "table is not at least 2 by 2 or its rows do not match index_1");
        for (const auto& row : table.values)
            if (row.size() != table.index_2.size()) throw InputError(where, 0, "table row does not match index_2");
        return table;
    } catch (const json::exception& error) {
        throw InputError(where, 0, std::string("table lacks a key: ") + error.what());
    }
}

// One point of one state and edge, and the tables it is held against
struct Check {
    std::string cell, label, type, input_edge, output_edge, related_pin, pin;
    std::map<std::string, int> side;
    double slew_ns = 0, load_pf = 0, placed_pf = 0;
    double table_delay_ns = 0, table_transition_ns = 0;
    bool has_transition = false;
};

}  // namespace

std::vector<std::pair<double, double>> three_state_check_points(const Table& table) {
    size_t i = table.index_1.size() / 2, j = table.index_2.size() / 2;
    if (i == 0 || j == 0) throw InputError("table", 0, "needs two points on each axis");
    return {{table.index_1[i], table.index_2[j]},
            {0.5 * (table.index_1[i - 1] + table.index_1[i]), 0.5 * (table.index_2[j - 1] + table.index_2[j])}};
}

double three_state_placed_pf(const json& nldm, const std::string& pin, double index_pf) {
    const json* entry = nullptr;
    if (nldm.contains("pins") && nldm["pins"].contains(pin)) entry = &nldm["pins"][pin];
    if (!entry || !entry->contains("capacitance") || !(*entry)["capacitance"].is_number())
        throw InputError("nldm.json", 0, "three-state pin " + pin + " has no capacitance");
    double placed = index_pf - (*entry)["capacitance"].get<double>();
    if (!(placed > 0))
        throw InputError("nldm.json", 0, "load index " + spice_number(index_pf) + " pF of " + pin + " is not above its capacitance");
    return placed;
}

std::string three_state_point_miss(double table_ns, double simulated_ns) {
    if (!std::isfinite(table_ns) || !std::isfinite(simulated_ns)) return "not a number";
    if (!probe_missed(table_ns, simulated_ns, kTableBoundPct, kTableBoundPs)) return "";
    std::ostringstream text;
    text << "off by " << (table_ns - simulated_ns) * 1e3 << " ps, bound " << kTableBoundPct << "% or " << kTableBoundPs << " ps";
    return text.str();
}

int run_check_three_state(const CheckThreeStateOptions& options) {
    if (options.arcs.size() != options.nldm.size() || options.arcs.empty())
        throw InputError("check-three-state", 0, "needs one nldm.json for each arcs.json");
    Config config = read_config(options.config);
    const Corner& corner = config.corner(options.corner);
    const double vdd = corner.vdd;
    std::string template_dir = template_folder(options.config);
    fs::path work = fs::absolute(options.work);
    std::string model_file = write_model_file(config, corner, template_dir, work.string());

    // POINTS
    std::vector<Check> checks;
    std::vector<CellSetup> setups;
    std::vector<size_t> setup_of;
    for (size_t c = 0; c < options.arcs.size(); ++c) {
        json arcs = read_json_file(options.arcs[c], "arcs file");
        json nldm = read_json_file(options.nldm[c], "NLDM tables");
        CellSetup setup;
        std::set<std::string> three_state_pins;
        try {
            setup.cell = arcs.at("cell");
            setup.netlist = fs::absolute(arcs.at("netlist").get<std::string>()).string();
            setup.ports = arcs.at("ports").get<std::vector<std::string>>();
            setup.power = arcs.at("power");
            setup.ground = arcs.at("ground");
            setup.nwell = arcs.at("nwell");
            setup.pwell = arcs.at("pwell");
            for (const auto& output : arcs.at("outputs"))
                if (!output.at("three_state").is_null()) three_state_pins.insert(output.at("pin").get<std::string>());
        } catch (const json::exception& error) {
            throw InputError(options.arcs[c], 0, std::string("arcs file lacks a key: ") + error.what());
        }
        if (nldm.value("cell", "") != setup.cell) throw InputError(options.nldm[c], 0, "is not the NLDM file of " + setup.cell);
        if (three_state_pins.empty()) continue;
        setup.model_file = model_file;
        setup.template_dir = template_dir;
        setup.corner = corner;
        setups.push_back(setup);

        for (const auto& arc : arcs.at("arcs")) {
            std::string pin = arc.at("pin");
            if (!three_state_pins.count(pin)) continue;
            const json& states = arc.at("states");
            for (const auto& state : states) {
                json when = states.size() > 1 ? state.at("when") : json(nullptr);
                const json* group = nullptr;
                for (const auto& entry : nldm.at("arcs"))
                    if (entry.at("related_pin") == arc.at("related_pin") && entry.at("pin") == pin &&
                        entry.at("timing_type") == arc.at("timing_type") && entry.at("when") == when)
                        group = &entry;
                std::string label = arc.at("related_pin").get<std::string>() + "->" + pin + " " +
                                    arc.at("timing_type").get<std::string>() + (when.is_null() ? "" : " when " + when.get<std::string>());
                if (!group) throw InputError(options.nldm[c], 0, "has no timing group " + label);
                for (const auto& edge : state.at("edges")) {
                    std::string out = edge.at("output");
                    std::string where = options.nldm[c] + " " + label + " cell_" + out;
                    if (!group->contains("cell_" + out)) throw InputError(options.nldm[c], 0, "has no table cell_" + out + " of " + label);
                    Table delay = table_from(group->at("cell_" + out), where);
                    bool disable = arc.at("timing_type") == "three_state_disable";
                    Table transition;
                    if (!disable) transition = table_from(group->at(out + "_transition"), where);
                    for (const auto& [slew, load] : three_state_check_points(delay)) {
                        Check check;
                        check.cell = setup.cell;
                        check.label = label + " " + edge.at("input").get<std::string>() + "/" + out;
                        check.type = arc.at("timing_type");
                        check.input_edge = edge.at("input");
                        check.output_edge = out;
                        check.related_pin = arc.at("related_pin");
                        check.pin = pin;
                        check.side = state.at("side").get<std::map<std::string, int>>();
                        check.slew_ns = slew;
                        check.load_pf = load;
                        check.placed_pf = disable ? 0 : three_state_placed_pf(nldm, pin, load);
                        check.table_delay_ns = interpolate(delay, slew, load);
                        check.has_transition = !disable;
                        if (!disable) check.table_transition_ns = interpolate(transition, slew, load);
                        checks.push_back(check);
                        setup_of.push_back(setups.size() - 1);
                    }
                }
            }
        }
    }
    if (checks.empty()) throw InputError("check-three-state", 0, "no cell of the list has a three-state output");

    // DECKS
    std::vector<Deck> decks;
    for (size_t k = 0; k < checks.size(); ++k) {
        const Check& check = checks[k];
        const CellSetup& setup = setups[setup_of[k]];
        bool rises = check.input_edge == "rise";
        bool output_rises = check.output_edge == "rise";
        double ramp = check.slew_ns * 1e-9 / 0.6;
        double expected = check.table_delay_ns + check.table_transition_ns;
        double stop = kStart + ramp + std::max(5.0 * expected * 1e-9, 0.0) + 1e-9;
        double step = std::clamp(std::min(check.slew_ns, std::max(check.table_transition_ns, 0.01)) * 1e-9 / 20.0, 0.2e-12, 2e-12);
        std::map<std::string, std::string> fields = {{"CELL", setup.cell},
                                                     {"ARC", check.label},
                                                     {"MODEL_FILE", setup.model_file},
                                                     {"NETLIST", setup.netlist},
                                                     {"TEMP", spice_number(corner.temp)},
                                                     {"PORTS", port_list(setup)},
                                                     {"VDD", spice_number(vdd)},
                                                     {"INPUT", check.related_pin},
                                                     {"V_START", rises ? "0" : spice_number(vdd)},
                                                     {"V_END", rises ? spice_number(vdd) : "0"},
                                                     {"T_START", spice_number(kStart)},
                                                     {"T_END", spice_number(kStart + ramp)},
                                                     {"SIDE_SOURCES", side_sources(setup, check.side)},
                                                     {"OUTPUT", check.pin},
                                                     {"TSTEP", spice_number(step)},
                                                     {"TSTOP", spice_number(stop)},
                                                     {"V_HALF", spice_number(0.5 * vdd)},
                                                     {"INPUT_EDGE", rises ? "rise" : "fall"}};
        std::string name;
        if (check.type == "three_state_disable") {
            fields["V_HOLD"] = spice_number(0.5 * vdd);
            fields["T_BEFORE"] = spice_number(0.9 * kStart);
            name = "check_disable.sp";
        } else {
            fields["C_PLACED"] = spice_number(check.placed_pf * 1e-12);
            fields["OUTPUT_START"] = check.type == "three_state_enable"
                                         ? ".ic v(" + check.pin + ")=" + (output_rises ? "0" : spice_number(vdd))
                                         : "";
            fields["OUTPUT_EDGE"] = output_rises ? "rise" : "fall";
            fields["V_FROM"] = spice_number(vdd * (output_rises ? 0.2 : 0.8));
            fields["V_TO"] = spice_number(vdd * (output_rises ? 0.8 : 0.2));
            name = "check_point.sp";
        }
        Deck deck;
        deck.name = "check_" + std::to_string(k);
        deck.text = fill_template(read_template(template_dir, name), fields, name);
        deck.includes = {setup.model_file, setup.netlist};
        decks.push_back(deck);
    }

    // RUNS
    Runner runner((work / "runs" / corner.name / "check_three_state").string(), (work / "cache").string(), options.jobs);
    auto results = runner.run(decks, "three-state points");
    int misses = 0, failures = 0;
    for (size_t k = 0; k < checks.size(); ++k) {
        const Check& check = checks[k];
        PointValues values = read_points(results[k].lines, {0}, 2);
        std::ostringstream head;
        head << check.cell << " " << check.label << " at slew " << check.slew_ns * 1e3 << " ps, index " << check.load_pf * 1e3
             << " fF";
        if (check.type != "three_state_disable") head << " (" << check.placed_pf * 1e3 << " fF placed)";
        if (!results[k].ran || !values.values.count(0)) {
            ++failures;
            std::cout << "  fail " << head.str() << ": "
                      << (values.failed.count(0) ? values.failed[0] : results[k].message) << "\n";
            continue;
        }
        const auto& v = values.values[0];
        std::vector<std::tuple<std::string, double, double>> figures = {{"delay", check.table_delay_ns, v[0] * 1e9}};
        if (check.has_transition) figures.emplace_back("transition", check.table_transition_ns, v[1] * 1e9);
        for (const auto& [what, table, simulated] : figures) {
            std::string miss = three_state_point_miss(table, simulated);
            if (!miss.empty()) ++misses;
            std::cout << "  " << (miss.empty() ? "pass " : "miss ") << head.str() << ": " << what << " table "
                      << table * 1e3 << " ps, ngspice " << simulated * 1e3 << " ps" << (miss.empty() ? "" : ", " + miss) << "\n";
        }
    }
    std::cout << "check-three-state: " << checks.size() << " points, " << misses << " figures miss, " << failures
              << " runs failed\n";
    return misses || failures ? 1 : 0;
}

}  // namespace stackarc
