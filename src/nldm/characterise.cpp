#include "nldm/characterise.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <stdexcept>

#include "commands.h"
#include "nldm/characterise_stages.h"
#include "util/error.h"

namespace stackarc {

namespace fs = std::filesystem;

namespace {

constexpr double kSettledShare = 0.1;  // output must end within 10% of VDD of its rail

}  // namespace

// POINT CHECKS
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

// MAXIMUM LOAD
std::map<std::string, double> output_max_loads(const std::vector<std::pair<std::string, double>>& per_table) {
    std::map<std::string, double> loads;
    for (const auto& [pin, load] : per_table) {
        if (!(load > 0)) throw RunError("maximum load of " + pin + " is not positive (" + spice_number(load) + " pF)");
        auto found = loads.find(pin);
        if (found == loads.end() || load < found->second) loads[pin] = load;
    }
    return loads;
}

// DEFAULT ARCS
std::vector<SenseTables> default_arcs_by_sense(const std::vector<TimingSense>& senses,
                                               const std::vector<std::map<RiseFall, StateTables>>& states) {
    if (senses.size() != states.size())
        throw std::invalid_argument("default_arcs_by_sense: " + std::to_string(senses.size()) + " senses for " +
                                    std::to_string(states.size()) + " states");
    for (const auto& sense : senses)
        if (sense == TimingSense::non_unate)
            throw std::invalid_argument("default_arcs_by_sense: a state's sense is '" + name(sense) +
                                        "', not positive_unate or negative_unate");
    std::vector<SenseTables> arcs;
    for (TimingSense sense : {TimingSense::positive_unate, TimingSense::negative_unate}) {
        std::map<RiseFall, std::vector<StateTables>> by_edge;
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

// CAPACITANCE
std::pair<double, double> capacitance_from_charges(double charge_rise, double charge_fall, double vdd) {
    // the source delivers charge on the rise and takes it back on the fall, so i(Vin) integrates
    // negative on the rise and positive on the fall
    if (!(charge_rise < 0) || !(charge_fall > 0))
        throw RunError("pin charge has the wrong sign (rise " + std::to_string(charge_rise) + " C, fall " +
                       std::to_string(charge_fall) + " C)");
    return {-charge_rise / vdd * 1e12, charge_fall / vdd * 1e12};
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

double larger_off_capacitance(const std::vector<std::pair<double, double>>& states) {
    if (states.empty()) throw RunError("no driver-off state to take an output capacitance from");
    double larger = 0;
    for (const auto& [rise, fall] : states) {
        if (!(rise > 0) || !(fall > 0)) throw RunError("driver-off capacitance is not positive");
        larger = std::max(larger, 0.5 * (rise + fall));
    }
    return larger;
}

// COMMAND
int run_characterise(const CharacteriseOptions& options) {
    Config config = read_config(options.config);
    const Corner& corner = config.corner(options.corner);
    CharacteriseContext context;
    context.grid = config.grid;
    read_cell_inputs(context, options, corner);

    // RUN FOLDER AND MODELS
    // the run folder is held before any file of the cell is touched
    fs::path work = fs::absolute(options.work);
    Runner runner((work / "runs" / corner.name / context.setup.cell).string(), (work / "cache").string(), options.jobs);
    context.runner = &runner;
    context.setup.model_file = write_model_file(config, corner, context.setup.template_dir, work.string());
    context.failed_dir = fs::path(options.out).parent_path() / "failed";
    fs::remove_all(context.failed_dir);
    std::cerr << context.setup.cell << " at " << corner.name << ": characterising with " << runner.jobs()
              << " ngspice runs at a time\n";

    context.base_slews = geometric_axis(context.grid.slew_min_ns, context.grid.slew_max_ns, context.grid.base_points);
    measure_off_capacitance(context);
    plan_tables(context);
    find_max_loads(context);
    lay_base_grids(context);
    refine_grids(context);
    fail_unrefined_pair_edges(context);
    merge_states(context);
    measure_pin_capacitance(context);
    write_characterisation(context, options.out);
    return 0;
}

}  // namespace stackarc
