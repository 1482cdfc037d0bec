#include <chrono>
#include <cmath>
#include <filesystem>
#include <iomanip>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "commands.h"
#include "csm/playback.h"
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

constexpr int kStopDoublings = 2;
constexpr double kSettledShare = 0.1;  // output must end within 10% of VDD of its rail

struct Job {
    size_t model = 0;
    size_t shape = 0;
    size_t load = 0;
    double stop_ns = 0;
    double transition_ns = 0;
};

using PointKey = std::tuple<size_t, size_t, size_t>;  // model, shape, load

struct Outcome {
    bool measured = false;
    double delay_ps = 0;
    double slew_ps = 0;
    std::string status;  // no_crossing or not_settled when not measured
    std::string reason;
};

struct SideRecord {
    std::map<PointKey, Outcome> outcomes;
    int points = 0;  // simulated, cached decks not counted
    int decks = 0;
    int cached = 0;
    double seconds = 0;
};

// Picoseconds at the 1e-4 ps that the csv holds, so that check-csm judges the same numbers
double rounded_ps(double seconds) { return std::round(seconds * 1e16) / 1e4; }

std::string rate_text(const SideRecord& record) {
    std::ostringstream out;
    out << record.points << " points in " << std::fixed << std::setprecision(1) << record.seconds << " s";
    if (record.points > 0 && record.seconds > 0) out << " (" << std::setprecision(2) << record.points / record.seconds << " points/s)";
    out << ", " << record.cached << " of " << record.decks << " decks from cache";
    return out.str();
}

}  // namespace

int run_playback(const PlaybackOptions& options) {
    Config config = read_config(options.config);
    PlaybackConfig playback = read_playback_config(options.config);
    const Corner& corner = config.corner(options.corner);

    // INPUTS
    CsmCell cell = read_csm_file(options.csm);
    if (cell.corner != corner.name) throw InputError(options.csm, 0, "is for corner " + cell.corner + ", not " + corner.name);
    if (std::fabs(cell.vdd - corner.vdd) > 1e-9)
        throw InputError(options.csm, 0, "vdd " + spice_number(cell.vdd) + " V differs from the corner's " + spice_number(corner.vdd) + " V");
    fs::path cell_dir = fs::path(options.csm).parent_path();
    std::string fitted_path = (cell_dir / "csm_fitted.sp").string();
    bool any_fitted = false;
    for (const auto& model : cell.models) any_fitted = any_fitted || model.fitted();
    ModelFile fitted = any_fitted || fs::exists(fitted_path) ? read_model_file(fitted_path) : ModelFile{};
    for (const auto& model : cell.models)
        if (model.fitted() && !fitted.find(model.name))
            throw InputError(fitted_path, 0, "has no subcircuit " + model.name + " of the fitted model " + model.pending_key(cell.cell));

    json nldm = read_json_file(options.nldm, "NLDM tables");
    if (!nldm.is_object() || nldm.value("cell", "") != cell.cell)
        throw InputError(options.nldm, 0, "is not the NLDM file of " + cell.cell);

    CellSetup setup;
    setup.cell = cell.cell;
    setup.netlist = fs::absolute(cell.netlist).string();
    if (!fs::exists(setup.netlist)) throw InputError(options.csm, 0, "netlist " + setup.netlist + " is missing");
    setup.ports = cell.ports;
    setup.power = cell.power;
    setup.ground = cell.ground;
    setup.nwell = cell.nwell;
    setup.pwell = cell.pwell;
    setup.corner = corner;
    setup.template_dir = template_folder(options.config);

    fs::path work = fs::absolute(options.work);
    setup.model_file = write_model_file(config, corner, setup.template_dir, work.string());

    fs::path run_dir = work / "runs" / corner.name / cell.cell / "playback";
    fs::path failed_dir = cell_dir / "playback_failed";
    fs::remove_all(failed_dir);
    Runner runner(run_dir.string(), (work / "cache").string(), options.jobs);

    // JOBS
    // Each fitted model gets its own file, so that a model deck stays in the cache while another
    // model of the cell changes.
    std::vector<Job> jobs;
    std::map<size_t, std::string> model_paths;
    std::map<size_t, std::string> unplayable;
    size_t fitted_count = 0;
    for (size_t m = 0; m < cell.models.size(); ++m) {
        const CsmModel& model = cell.models[m];
        if (!model.fitted()) continue;
        ++fitted_count;
        auto table = transition_table(nldm, model, options.nldm);
        if (!table) {
            unplayable[m] = "nldm.json has no " + model.output_edge + "_transition table of " + model.related_pin + "->" + model.pin +
                            ", so the time step is unknown";
            continue;
        }
        model_paths[m] = (run_dir / "models" / (model.name + ".sp")).string();
        write_if_changed(model_paths[m], model_file_text(fitted, {model.name}));
        // a disable edge holds its output, so its one point a shape takes no load
        if (model.releases()) {
            for (size_t s = 0; s < playback.shapes.size(); ++s) {
                double transition = std::max(interpolate(*table, input_slew_ns(playback.shapes[s]), 0.0), 0.0);
                jobs.push_back({m, s, 0, playback_stop_ns(playback.shapes[s], transition), transition});
            }
            continue;
        }
        for (size_t s = 0; s < playback.shapes.size(); ++s)
            for (size_t l = 0; l < playback.loads.size(); ++l) {
                double index = table_load_pf(nldm, model.pin, playback.loads[l].total_pf(), options.nldm);
                double transition = std::max(interpolate(*table, input_slew_ns(playback.shapes[s]), index), 0.0);
                jobs.push_back({m, s, l, playback_stop_ns(playback.shapes[s], transition), transition});
            }
    }
    size_t point_count = playback.shapes.size() * playback.loads.size();
    std::cerr << cell.cell << " at " << corner.name << ": playing back " << fitted_count << " of " << cell.models.size()
              << " models at " << point_count << " points each, a disable model at " << playback.shapes.size()
              << " with its output held, " << runner.jobs() << " ngspice runs at a time\n";

    // RUNS
    // A point whose measure fails or whose output has not settled is run again with its stop time
    // doubled, at most twice, then it misses with its reason.
    auto play_side = [&](Side side) {
        SideRecord record;
        std::string side_name = side == Side::netlist ? "netlist" : "model";
        std::vector<Job> pending = jobs;
        for (int attempt = 0; attempt <= kStopDoublings && !pending.empty(); ++attempt) {
            std::map<std::pair<size_t, size_t>, std::vector<Job>> by_deck;
            for (const auto& job : pending) by_deck[{job.model, job.shape}].push_back(job);
            std::vector<Deck> decks;
            std::vector<std::vector<Job>> owners;
            for (const auto& [which, deck_jobs] : by_deck) {
                const CsmModel& model = cell.models[which.first];
                const InputShape& shape = playback.shapes[which.second];
                std::string name = side_name + "_" + model.name + "_" + shape.name + "_a" + std::to_string(attempt);
                if (model.releases()) {
                    decks.push_back(release_deck(setup, model, shape, deck_jobs.front().stop_ns, side, model_paths[which.first], name));
                } else {
                    std::vector<PointRequest> requests;
                    for (const auto& job : deck_jobs) requests.push_back({playback.loads[job.load], job.stop_ns, job.transition_ns});
                    decks.push_back(playback_deck(setup, model, shape, requests, side, model_paths[which.first], name));
                }
                owners.push_back(deck_jobs);
            }

            auto start = std::chrono::steady_clock::now();
            auto results = runner.run(decks, cell.cell + " " + side_name + (attempt ? " retry " + std::to_string(attempt) : ""));
            record.seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

            std::vector<Job> retry;
            for (size_t d = 0; d < decks.size(); ++d) {
                ++record.decks;
                if (results[d].cached)
                    ++record.cached;
                else
                    record.points += static_cast<int>(owners[d].size());
                std::vector<int> ids;
                for (size_t k = 0; k < owners[d].size(); ++k) ids.push_back(static_cast<int>(k));
                PointValues values = read_points(results[d].lines, ids, 3);
                if (!results[d].ran) {
                    values.values.clear();
                    for (int id : ids) values.failed[id] = results[d].message;
                }
                for (size_t k = 0; k < owners[d].size(); ++k) {
                    const Job& job = owners[d][k];
                    const CsmModel& model = cell.models[job.model];
                    int id = static_cast<int>(k);
                    Outcome outcome;
                    if (model.releases()) {
                        ReleaseOutcome release = read_release(results[d].lines);
                        if (!results[d].ran) {
                            release = {};
                            release.status = "no_crossing";
                            release.reason = "no crossing (" + results[d].message + ")";
                        }
                        if (release.release_s) {
                            outcome.measured = true;
                            outcome.delay_ps = rounded_ps(*release.release_s);
                            record.outcomes[{job.model, job.shape, job.load}] = outcome;
                            continue;
                        }
                        outcome.status = release.status;
                        outcome.reason = release.reason;
                    } else if (values.values.count(id)) {
                        const auto& v = values.values[id];
                        double final_level = model.output_edge == "rise" ? corner.vdd : 0.0;
                        if (std::fabs(v[2] - final_level) <= kSettledShare * corner.vdd) {
                            outcome.measured = true;
                            outcome.delay_ps = rounded_ps(v[0]);
                            outcome.slew_ps = rounded_ps(v[1]);
                            record.outcomes[{job.model, job.shape, job.load}] = outcome;
                            continue;
                        }
                        outcome.status = "not_settled";
                        outcome.reason = "output at " + spice_number(v[2]) + " V at the stop time";
                    } else {
                        outcome.status = "no_crossing";
                        outcome.reason = "no crossing (" + (values.failed.count(id) ? values.failed[id] : std::string("no result")) + ")";
                    }
                    if (attempt < kStopDoublings) {
                        Job again = job;
                        again.stop_ns *= 2;
                        retry.push_back(again);
                        continue;
                    }
                    std::string folder = (failed_dir / decks[d].name).string();
                    runner.keep(decks[d], results[d], folder);
                    outcome.reason = side_name + ": " + outcome.reason + " after " + std::to_string(kStopDoublings) +
                                     " stop doublings, run kept in " + folder;
                    record.outcomes[{job.model, job.shape, job.load}] = outcome;
                }
            }
            pending = retry;
        }
        return record;
    };
    SideRecord netlist_side = play_side(Side::netlist);
    SideRecord model_side = play_side(Side::model);

    // JUDGE
    std::vector<PlaybackPoint> rows;
    std::set<std::string> written;
    std::vector<std::pair<size_t, PlaybackPoint>> misses;
    for (size_t m = 0; m < cell.models.size(); ++m) {
        const CsmModel& model = cell.models[m];
        if (!model.fitted()) continue;
        std::vector<PlaybackPoint> points;
        size_t load_count = model.releases() ? 1 : playback.loads.size();
        for (size_t s = 0; s < playback.shapes.size(); ++s)
            for (size_t l = 0; l < load_count; ++l) {
                PlaybackPoint point;
                point.model = model.name;
                point.key = model.pending_key(cell.cell);
                point.model_class = model.model_class;
                point.timing_type = model.timing_type;
                point.shape = playback.shapes[s].name;
                point.load = model.releases() ? kHeldLoad : playback.loads[l].name;
                // a disable point keeps the specification's bound whatever its class
                point.bound_pct = model.releases() ? kBoundPct : playback.bound_pct(model.model_class);
                point.bound_ps = kBoundFloorPs;
                if (unplayable.count(m)) {
                    point.status = "miss";
                    point.reason = unplayable[m];
                    points.push_back(point);
                    continue;
                }
                const Outcome& reference = netlist_side.outcomes.at({m, s, l});
                const Outcome& candidate = model_side.outcomes.at({m, s, l});
                if (reference.measured) {
                    point.netlist_delay_ps = reference.delay_ps;
                    if (!model.releases()) point.netlist_slew_ps = reference.slew_ps;
                }
                if (candidate.measured) {
                    point.model_delay_ps = candidate.delay_ps;
                    if (!model.releases()) point.model_slew_ps = candidate.slew_ps;
                }
                if (!reference.measured) {
                    point.status = reference.status;
                    point.reason = reference.reason;
                } else if (!candidate.measured) {
                    point.status = candidate.status;
                    point.reason = candidate.reason;
                } else {
                    judge(point);
                }
                points.push_back(point);
            }
        bool passed = true;
        for (const auto& point : points) passed = passed && point.status == "pass";
        if (passed)
            written.insert(model.name);
        else
            misses.emplace_back(m, points[worst_point(points)]);
        rows.insert(rows.end(), points.begin(), points.end());
    }

    // WRITE
    write_if_changed((cell_dir / "playback.csv").string(), playback_csv(rows));
    write_if_changed((cell_dir / "csm.sp").string(), model_file_text(fitted, written));

    std::cerr << cell.cell << " at " << corner.name << ": " << written.size() << " of " << fitted_count
              << " fitted models written to csm.sp, " << misses.size() << " missed\n";
    std::cerr << "  netlist: " << rate_text(netlist_side) << "\n";
    std::cerr << "  model:   " << rate_text(model_side) << "\n";
    for (const auto& [m, point] : misses)
        std::cerr << "  missed: " << cell.models[m].pending_key(cell.cell) << " (" << cell.models[m].name
                  << "), worst at " << describe_worst(point) << "\n";
    return 0;
}

}  // namespace stackarc
