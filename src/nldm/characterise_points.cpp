#include <algorithm>
#include <sstream>

#include "nldm/characterise_stages.h"
#include "spice/measure.h"

namespace stackarc {

namespace {

constexpr int kPointsPerDeck = 40;  // keeps decks short enough to share the cores
constexpr int kStopDoublings = 2;

double midpoint(double a, double b) { return 0.5 * (a + b); }

Table table_of(const PinPairEdge& pair_edge, const StateEdgeResults& results, bool delay) {
    Table table;
    table.index_1 = pair_edge.slews;
    table.index_2 = pair_edge.loads;
    for (double slew : pair_edge.slews) {
        std::vector<double> row;
        for (double load : pair_edge.loads) {
            const auto& point = results.points.at({slew, load});
            row.push_back(delay ? point.delay_ns : point.transition_ns);
        }
        table.values.push_back(row);
    }
    return table;
}

// Why a deck point gave no result, or an empty string with the result filled in
std::string point_reason(const StateEdgeTable& table, PointValues& values, int id, double vdd, PointResult& result) {
    if (!values.values.count(id)) return values.failed.count(id) ? values.failed[id] : "no result";
    const auto& measures = values.values[id];
    if (is_disable(table)) {
        result = {measures[0] * 1e9, 0.0};
        return disable_point_failure(measures);
    }
    double final_level = table.output_edge == RiseFall::rise ? vdd : 0.0;
    result = {measures[0] * 1e9, measures[1] * 1e9};
    return point_failure(measures, final_level, vdd);
}

// A three-state pin's load index adds its own capacitance to the placed load
double own_capacitance(const CharacteriseContext& context, size_t table) {
    auto found = context.setup.own_capacitance_pf.find(context.tables[table].pin);
    return found == context.setup.own_capacitance_pf.end() ? 0.0 : found->second;
}

constexpr double kProbeSmall = 0.004, kProbeLarge = 0.2;  // placed loads (pF)

Estimate transition_line(const CharacteriseContext& context, size_t table, double slew) {
    double small_load = own_capacitance(context, table) + kProbeSmall;
    double large_load = own_capacitance(context, table) + kProbeLarge;
    const auto& small = context.results[table].points.at({slew, small_load});
    const auto& large = context.results[table].points.at({slew, large_load});
    double slope = (large.transition_ns - small.transition_ns) / (large_load - small_load);
    return Estimate{small.transition_ns - slope * small_load, slope};
}

std::vector<ProbedTable> probed_tables(const CharacteriseContext& context, const PinPairEdge& pair_edge) {
    std::vector<ProbedTable> probed;
    for (size_t index : pair_edge.tables) {
        const StateEdgeResults& results = context.results[index];
        for (bool delay : {true, false}) {
            ProbedTable entry{table_of(pair_edge, results, delay), {}};
            for (size_t i = 0; i + 1 < pair_edge.slews.size(); ++i) {
                std::vector<double> row;
                for (size_t j = 0; j + 1 < pair_edge.loads.size(); ++j) {
                    const auto& probe = results.points.at({midpoint(pair_edge.slews[i], pair_edge.slews[i + 1]),
                                                           midpoint(pair_edge.loads[j], pair_edge.loads[j + 1])});
                    row.push_back(delay ? probe.delay_ns : probe.transition_ns);
                }
                entry.centres.push_back(row);
            }
            probed.push_back(entry);
        }
    }
    return probed;
}

}  // namespace

// POINT RUNS
// A disable point does not depend on the load, so the points of one slew share one simulation
PointDecks point_decks(const CharacteriseContext& context, const PointRequests& pending, const std::string& label,
                       int attempt) {
    PointDecks out;
    for (const auto& [index, points] : pending) {
        const StateEdgeTable& table = context.tables[index];
        std::vector<std::vector<double>> simulated;
        std::vector<std::vector<std::vector<double>>> requested;
        std::map<double, size_t> by_slew;
        for (const auto& point : points) {
            if (is_disable(table)) {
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
            std::vector<std::vector<double>> chunk(simulated.begin() + first, simulated.begin() + last);
            std::string name = label + "_s" + std::to_string(index) + "_a" + std::to_string(attempt) + "_c" +
                               std::to_string(first / kPointsPerDeck);
            out.decks.push_back(is_disable(table) ? disable_deck(context.setup, table, chunk, name)
                                                  : table_deck(context.setup, table, chunk, name));
            out.tables.push_back(index);
            out.simulated.push_back(chunk);
            out.requested.emplace_back(requested.begin() + first, requested.begin() + last);
        }
    }
    return out;
}

PointRequests take_point_results(CharacteriseContext& context, const PointDecks& decks, const std::vector<DeckResult>& results,
                                 int attempt) {
    const double vdd = context.setup.corner.vdd;
    PointRequests retry;
    for (size_t d = 0; d < decks.decks.size(); ++d) {
        size_t index = decks.tables[d];
        const auto& chunk = decks.simulated[d];
        std::vector<int> ids(chunk.size());
        for (size_t k = 0; k < chunk.size(); ++k) ids[k] = static_cast<int>(k);
        PointValues values = read_points(results[d].lines, ids, 3);
        if (!results[d].ran) {
            for (auto& id : ids) values.failed[id] = results[d].message;
            values.values.clear();
        }
        StateEdgeResults& table_results = context.results[index];
        for (size_t k = 0; k < chunk.size(); ++k) {
            PointResult result;
            std::string why = point_reason(context.tables[index], values, static_cast<int>(k), vdd, result);
            for (const auto& point : decks.requested[d][k]) {
                if (why.empty()) {
                    table_results.points[{point[0], point[1]}] = result;
                } else if (attempt < kStopDoublings) {
                    auto again = point;
                    again[2] *= 2;
                    retry[index].push_back(again);
                }
            }
            if (why.empty() || attempt < kStopDoublings) continue;
            std::string folder = (context.failed_dir / decks.decks[d].name).string();
            context.runner->keep(decks.decks[d], results[d], folder);
            table_results.failed = true;
            table_results.reason = "slew " + spice_number(chunk[k][0]) + " ns, load " + spice_number(chunk[k][1]) + " pF: " + why +
                                   " after " + std::to_string(kStopDoublings) + " stop doublings";
            table_results.run_folder = folder;
        }
    }
    return retry;
}

void run_points(CharacteriseContext& context, const PointRequests& requests, const std::string& label) {
    PointRequests pending = requests;
    for (int attempt = 0; attempt <= kStopDoublings && !pending.empty(); ++attempt) {
        PointDecks decks = point_decks(context, pending, label, attempt);
        auto results = context.runner->run(decks.decks, context.setup.cell + " " + label +
                                                            (attempt ? " retry " + std::to_string(attempt) : ""));
        for (size_t d = 0; d < decks.decks.size(); ++d)
            if (!results[d].cached) context.simulated_points += static_cast<int>(decks.simulated[d].size());
        pending = take_point_results(context, decks, results, attempt);
    }
}

void fail_pair_edges_of_failed_tables(CharacteriseContext& context) {
    for (size_t index = 0; index < context.tables.size(); ++index) {
        const StateEdgeResults& results = context.results[index];
        if (!results.failed) continue;
        for (auto& pair_edge : context.pair_edges)
            if (std::find(pair_edge.tables.begin(), pair_edge.tables.end(), index) != pair_edge.tables.end() &&
                !pair_edge.failed) {
                pair_edge.failed = true;
                pair_edge.reason = context.tables[index].label + ": " + results.reason;
                pair_edge.run_folder = results.run_folder;
            }
    }
}

// MAXIMUM LOAD
// Two loads at the slowest input give a line of output transition against load; one more run
// at the load that line predicts for the transition limit corrects it. The same two loads at
// the fastest input give the line that sets the time step, because the slow line overstates
// a fast edge at small loads several times.
PointRequests load_probes(const CharacteriseContext& context) {
    PointRequests requests;
    Estimate generous{0.5, 10.0};
    for (size_t s = 0; s < context.tables.size(); ++s) {
        if (is_disable(context.tables[s])) continue;
        double own = own_capacitance(context, s);
        for (double slew : {context.grid.slew_max_ns, context.grid.slew_min_ns})
            for (double load : {kProbeSmall, kProbeLarge})
                requests[s].push_back({slew, own + load, stop_ns(slew, own + load, generous)});
    }
    return requests;
}

PointRequests estimate_max_loads(CharacteriseContext& context) {
    const double slowest = context.grid.slew_max_ns;
    const double limit = context.grid.max_output_transition_ns;
    PointRequests requests;
    for (size_t s = 0; s < context.tables.size(); ++s) {
        StateEdgeResults& results = context.results[s];
        if (results.failed || is_disable(context.tables[s])) continue;
        Estimate slow = transition_line(context, s, slowest);
        Estimate fast = transition_line(context, s, context.grid.slew_min_ns);
        double intercept = slow.intercept_ns;
        double slope = slow.slope_ns_per_pf;
        if (!(slope > 0) || !(fast.slope_ns_per_pf > 0)) {
            results.failed = true;
            results.reason = "output transition does not grow with load";
            continue;
        }
        results.fast_estimate = fast;
        results.estimate = {std::max(intercept, 0.0), slope};
        results.max_load_pf = (limit - intercept) / slope;
        requests[s].push_back({slowest, results.max_load_pf, stop_ns(slowest, results.max_load_pf, results.estimate)});
    }
    return requests;
}

void correct_max_loads(CharacteriseContext& context) {
    const double limit = context.grid.max_output_transition_ns;
    for (size_t s = 0; s < context.tables.size(); ++s) {
        StateEdgeResults& results = context.results[s];
        if (results.failed || is_disable(context.tables[s])) continue;
        double load = results.max_load_pf;
        double transition = results.points.at({context.grid.slew_max_ns, load}).transition_ns;
        double intercept = results.estimate.intercept_ns;
        results.max_load_pf = load * (limit - intercept) / (transition - intercept);
        results.estimate.slope_ns_per_pf = (transition - intercept) / load;
    }
}

void find_max_loads(CharacteriseContext& context) {
    run_points(context, load_probes(context), "maxload1");
    run_points(context, estimate_max_loads(context), "maxload2");
    correct_max_loads(context);
    fail_pair_edges_of_failed_tables(context);
}

// BASE GRID
void lay_base_grids(CharacteriseContext& context) {
    std::vector<std::pair<std::string, double>> table_loads;
    for (size_t s = 0; s < context.tables.size(); ++s)
        if (!context.results[s].failed && !is_disable(context.tables[s]))
            table_loads.emplace_back(context.tables[s].pin, context.results[s].max_load_pf);
    context.max_load = output_max_loads(table_loads);
    for (auto& pair_edge : context.pair_edges) {
        if (pair_edge.failed) continue;
        const StateEdgeTable& first = context.tables[pair_edge.tables.front()];
        if (!context.max_load.count(first.pin)) {
            pair_edge.failed = true;
            pair_edge.reason = first.label + ": no table of " + first.pin + " gave a maximum load";
            continue;
        }
        auto own = context.setup.own_capacitance_pf.find(first.pin);
        double smallest = context.grid.load_min_pf + (own == context.setup.own_capacitance_pf.end() ? 0.0 : own->second);
        pair_edge.slews = context.base_slews;
        pair_edge.loads = geometric_axis(smallest, context.max_load.at(first.pin), context.grid.base_points);
    }
}

// ROUNDS
// Each round simulates the grid points and grid-cell centres not yet run, then adds a row or a
// column through every cell whose centre interpolation misses, until no cell misses or an axis
// has its maximum number of points.
PointRequests missing_points(const CharacteriseContext& context) {
    PointRequests requests;
    for (const auto& pair_edge : context.pair_edges) {
        if (pair_edge.failed) continue;
        std::vector<GridPoint> needed;
        for (double slew : pair_edge.slews)
            for (double load : pair_edge.loads) needed.push_back({slew, load});
        for (size_t i = 0; i + 1 < pair_edge.slews.size(); ++i)
            for (size_t j = 0; j + 1 < pair_edge.loads.size(); ++j)
                needed.push_back({midpoint(pair_edge.slews[i], pair_edge.slews[i + 1]),
                                  midpoint(pair_edge.loads[j], pair_edge.loads[j + 1])});
        for (size_t s : pair_edge.tables) {
            const StateEdgeResults& results = context.results[s];
            for (const auto& key : needed) {
                if (results.points.count(key)) continue;
                if (is_disable(context.tables[s])) {
                    requests[s].push_back({key.first, key.second, disable_stop_ns(key.first)});
                    continue;
                }
                double step_guess = expected_transition_ns(results.fast_estimate, results.estimate, key.first, key.second,
                                                           context.grid.slew_min_ns, context.grid.slew_max_ns);
                requests[s].push_back({key.first, key.second, stop_ns(key.first, key.second, results.estimate), step_guess});
            }
        }
    }
    return requests;
}

bool grow_grids(CharacteriseContext& context, int round) {
    const Grid& grid = context.grid;
    bool grew = false;
    for (auto& pair_edge : context.pair_edges) {
        if (pair_edge.failed) continue;
        pair_edge.rounds = round;
        Refinement plan = plan_refinement(probed_tables(context, pair_edge), grid.probe_pct, grid.probe_ps, grid.max_points);
        pair_edge.worst_excess = plan.worst_excess;
        if (plan.new_slews.empty() && plan.new_loads.empty()) continue;
        pair_edge.slews.insert(pair_edge.slews.end(), plan.new_slews.begin(), plan.new_slews.end());
        pair_edge.loads.insert(pair_edge.loads.end(), plan.new_loads.begin(), plan.new_loads.end());
        std::sort(pair_edge.slews.begin(), pair_edge.slews.end());
        std::sort(pair_edge.loads.begin(), pair_edge.loads.end());
        grew = true;
    }
    return grew;
}

void refine_grids(CharacteriseContext& context) {
    for (int round = 1;; ++round) {
        PointRequests requests = missing_points(context);
        if (requests.empty()) break;
        run_points(context, requests, "round" + std::to_string(round));
        fail_pair_edges_of_failed_tables(context);
        if (!grow_grids(context, round)) break;
    }
}

// REFINEMENT LIMIT
void fail_unrefined_pair_edges(CharacteriseContext& context) {
    const Grid& grid = context.grid;
    for (auto& pair_edge : context.pair_edges) {
        if (pair_edge.failed || pair_edge.worst_excess <= 1.0) continue;
        pair_edge.failed = true;
        std::ostringstream reason;
        reason << "interpolation still misses a centre probe by " << pair_edge.worst_excess << " times the bound of "
               << grid.probe_pct << "% or " << grid.probe_ps << " ps with " << pair_edge.slews.size() << " by "
               << pair_edge.loads.size() << " points";
        const StateEdgeTable& first = context.tables[pair_edge.tables.front()];
        pair_edge.reason = first.related_pin + "->" + first.pin + "/" + name(pair_edge.input_edge) + ": " + reason.str();
    }
}

// Delay and transition of every state of a pin-pair edge, on its grid
std::vector<StateTables> pair_edge_tables(const CharacteriseContext& context, const PinPairEdge& pair_edge) {
    std::vector<StateTables> out;
    for (size_t s : pair_edge.tables) {
        StateTables entry;
        entry.label = context.tables[s].label;
        entry.delay = table_of(pair_edge, context.results[s], true);
        entry.transition = table_of(pair_edge, context.results[s], false);
        out.push_back(entry);
    }
    return out;
}

}  // namespace stackarc
