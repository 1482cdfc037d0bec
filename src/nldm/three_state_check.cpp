#include "nldm/three_state_check.h"

#include <algorithm>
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
#include "spice/thresholds.h"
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

ThreeStateRun start_three_state_run(const CheckThreeStateOptions& options) {
    if (options.arcs.size() != options.nldm.size() || options.arcs.empty())
        throw InputError("check-three-state", 0, "needs one nldm.json for each arcs.json");
    Config config = read_config(options.config);
    ThreeStateRun run;
    run.corner = config.corner(options.corner);
    run.template_dir = template_folder(options.config);
    run.work = fs::absolute(options.work).string();
    run.model_file = write_model_file(config, run.corner, run.template_dir, run.work);
    return run;
}

CellSetup three_state_setup(const json& arcs, const std::string& arcs_path, std::set<std::string>& three_state_pins) {
    CellSetup setup;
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
        throw InputError(arcs_path, 0, std::string("arcs file lacks a key: ") + error.what());
    }
    return setup;
}

std::vector<ThreeStatePoint> three_state_points(const json& arcs, const json& nldm, const std::set<std::string>& three_state_pins,
                                                const std::string& cell, const std::string& nldm_path) {
    std::vector<ThreeStatePoint> points;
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
            if (!group) throw InputError(nldm_path, 0, "has no timing group " + label);
            for (const auto& edge : state.at("edges")) {
                std::string out = edge.at("output");
                std::string where = nldm_path + " " + label + " cell_" + out;
                if (!group->contains("cell_" + out)) throw InputError(nldm_path, 0, "has no table cell_" + out + " of " + label);
                Table delay = table_from(group->at("cell_" + out), where);
                TimingType type = timing_type_of(arc.at("timing_type").get<std::string>(), cell + " timing_type");
                bool disable = type == TimingType::three_state_disable;
                Table transition;
                if (!disable) transition = table_from(group->at(out + "_transition"), where);
                for (const auto& [slew, load] : three_state_check_points(delay)) {
                    ThreeStatePoint point;
                    point.cell = cell;
                    point.label = label + " " + edge.at("input").get<std::string>() + "/" + out;
                    point.type = type;
                    point.input_edge = rise_fall_of(edge.at("input").get<std::string>(), cell + " edge input");
                    point.output_edge = rise_fall_of(out, cell + " edge output");
                    point.related_pin = arc.at("related_pin");
                    point.pin = pin;
                    point.side = state.at("side").get<std::map<std::string, int>>();
                    point.slew_ns = slew;
                    point.load_pf = load;
                    point.placed_pf = disable ? 0 : three_state_placed_pf(nldm, pin, load);
                    point.table_delay_ns = interpolate(delay, slew, load);
                    point.has_transition = !disable;
                    if (!disable) point.table_transition_ns = interpolate(transition, slew, load);
                    points.push_back(point);
                }
            }
        }
    }
    return points;
}

void read_three_state_cell(ThreeStateRun& run, const std::string& arcs_path, const std::string& nldm_path) {
    json arcs = read_json_file(arcs_path, "arcs file");
    json nldm = read_json_file(nldm_path, "NLDM tables");
    std::set<std::string> three_state_pins;
    CellSetup setup = three_state_setup(arcs, arcs_path, three_state_pins);
    if (nldm.value("cell", "") != setup.cell) throw InputError(nldm_path, 0, "is not the NLDM file of " + setup.cell);
    if (three_state_pins.empty()) return;
    setup.model_file = run.model_file;
    setup.template_dir = run.template_dir;
    setup.corner = run.corner;
    run.setups.push_back(setup);

    for (auto& point : three_state_points(arcs, nldm, three_state_pins, setup.cell, nldm_path)) {
        run.points.push_back(std::move(point));
        run.setup_of.push_back(run.setups.size() - 1);
    }
}

Deck three_state_deck(const ThreeStatePoint& point, const CellSetup& setup, size_t index) {
    const double vdd = setup.corner.vdd;
    bool rises = point.input_edge == RiseFall::rise;
    bool output_rises = point.output_edge == RiseFall::rise;
    double ramp = point.slew_ns * 1e-9 / kSlewToRamp;
    double expected = point.table_delay_ns + point.table_transition_ns;
    double stop = kStart + ramp + std::max(5.0 * expected * 1e-9, 0.0) + 1e-9;
    double step = std::clamp(std::min(point.slew_ns, std::max(point.table_transition_ns, 0.01)) * 1e-9 / 20.0, 0.2e-12, 2e-12);
    std::map<std::string, std::string> fields = {{"CELL", setup.cell},
                                                 {"ARC", point.label},
                                                 {"MODEL_FILE", setup.model_file},
                                                 {"NETLIST", setup.netlist},
                                                 {"TEMP", spice_number(setup.corner.temp)},
                                                 {"PORTS", port_list(setup)},
                                                 {"VDD", spice_number(vdd)},
                                                 {"INPUT", point.related_pin},
                                                 {"V_START", rises ? "0" : spice_number(vdd)},
                                                 {"V_END", rises ? spice_number(vdd) : "0"},
                                                 {"T_START", spice_number(kStart)},
                                                 {"T_END", spice_number(kStart + ramp)},
                                                 {"SIDE_SOURCES", side_sources(setup, point.side)},
                                                 {"OUTPUT", point.pin},
                                                 {"TSTEP", spice_number(step)},
                                                 {"TSTOP", spice_number(stop)},
                                                 {"V_HALF", spice_number(kDelayShare * vdd)},
                                                 {"INPUT_EDGE", stackarc::name(point.input_edge)}};
    std::string name;
    if (point.type == TimingType::three_state_disable) {
        fields["V_HOLD"] = spice_number(kHeldOutputShare * vdd);
        fields["T_BEFORE"] = spice_number(0.9 * kStart);
        name = "check_disable.sp";
    } else {
        fields["C_PLACED"] = spice_number(point.placed_pf * 1e-12);
        fields["OUTPUT_START"] = point.type == TimingType::three_state_enable
                                     ? ".ic v(" + point.pin + ")=" + (output_rises ? "0" : spice_number(vdd))
                                     : "";
        fields["OUTPUT_EDGE"] = stackarc::name(point.output_edge);
        fields["V_FROM"] = spice_number(vdd * (output_rises ? kSlewLowerShare : kSlewUpperShare));
        fields["V_TO"] = spice_number(vdd * (output_rises ? kSlewUpperShare : kSlewLowerShare));
        name = "check_point.sp";
    }
    Deck deck;
    deck.name = "check_" + std::to_string(index);
    deck.text = fill_template(read_template(setup.template_dir, name), fields, name);
    deck.includes = {setup.model_file, setup.netlist};
    return deck;
}

void run_three_state_decks(ThreeStateRun& run, int jobs) {
    fs::path work = run.work;
    Runner runner((work / "runs" / run.corner.name / "check_three_state").string(), (work / "cache").string(), jobs);
    run.results = runner.run(run.decks, "three-state points");
}

void report_three_state_point(const ThreeStatePoint& point, const DeckResult& result, ThreeStateTally& tally,
                              std::ostream& out) {
    PointValues values = read_points(result.lines, {0}, 2);
    std::ostringstream head;
    head << point.cell << " " << point.label << " at slew " << point.slew_ns * 1e3 << " ps, index " << point.load_pf * 1e3
         << " fF";
    if (point.type != TimingType::three_state_disable) head << " (" << point.placed_pf * 1e3 << " fF placed)";
    if (!result.ran || !values.values.count(0)) {
        ++tally.failures;
        out << "  fail " << head.str() << ": " << (result.ran && values.failed.count(0) ? values.failed[0] : result.message) << "\n";
        return;
    }
    const auto& v = values.values[0];
    std::vector<std::tuple<std::string, double, double>> figures = {{"delay", point.table_delay_ns, v[0] * 1e9}};
    if (point.has_transition) figures.emplace_back("transition", point.table_transition_ns, v[1] * 1e9);
    for (const auto& [what, table, simulated] : figures) {
        std::string miss = three_state_point_miss(table, simulated);
        if (!miss.empty()) ++tally.misses;
        out << "  " << (miss.empty() ? "pass " : "miss ") << head.str() << ": " << what << " table " << table * 1e3
            << " ps, ngspice " << simulated * 1e3 << " ps" << (miss.empty() ? "" : ", " + miss) << "\n";
    }
}

int run_check_three_state(const CheckThreeStateOptions& options) {
    ThreeStateRun run = start_three_state_run(options);
    for (size_t c = 0; c < options.arcs.size(); ++c) read_three_state_cell(run, options.arcs[c], options.nldm[c]);
    if (run.points.empty()) throw InputError("check-three-state", 0, "no cell of the list has a three-state output");

    for (size_t k = 0; k < run.points.size(); ++k)
        run.decks.push_back(three_state_deck(run.points[k], run.setups[run.setup_of[k]], k));
    run_three_state_decks(run, options.jobs);

    ThreeStateTally tally;
    for (size_t k = 0; k < run.points.size(); ++k) report_three_state_point(run.points[k], run.results[k], tally, std::cout);
    std::cout << "check-three-state: " << run.points.size() << " points, " << tally.misses << " figures miss, "
              << tally.failures << " runs failed\n";
    return tally.misses || tally.failures ? 1 : 0;
}

}  // namespace stackarc
