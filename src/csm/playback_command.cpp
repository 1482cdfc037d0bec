#include "csm/playback_command.h"

#include <chrono>
#include <cmath>
#include <iomanip>
#include <iostream>
#include <sstream>

#include "commands.h"
#include "spice/measure.h"
#include "util/error.h"
#include "util/files.h"

namespace stackarc::csm {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

std::string side_name(Side side) { return side == Side::netlist ? "netlist" : "model"; }

}  // namespace

double rounded_ps(double seconds) { return std::round(seconds * 1e16) / 1e4; }

std::string rate_text(const SideRecord& record) {
    std::ostringstream out;
    out << record.points << " points in " << std::fixed << std::setprecision(1) << record.seconds << " s";
    if (record.points > 0 && record.seconds > 0) out << " (" << std::setprecision(2) << record.points / record.seconds << " points/s)";
    out << ", " << record.cached << " of " << record.decks << " decks from cache";
    return out.str();
}

// INPUTS

PlaybackRun read_playback_inputs(const PlaybackOptions& options) {
    PlaybackRun run;
    run.config = read_config(options.config);
    run.playback = read_playback_config(options.config);
    run.corner = run.config.corner(options.corner);
    const Corner& corner = run.corner;

    run.cell = read_csm_file(options.csm);
    const CsmCell& cell = run.cell;
    if (cell.corner != corner.name) throw InputError(options.csm, 0, "is for corner " + cell.corner + ", not " + corner.name);
    if (std::fabs(cell.vdd - corner.vdd) > 1e-9)
        throw InputError(options.csm, 0, "vdd " + spice_number(cell.vdd) + " V differs from the corner's " + spice_number(corner.vdd) + " V");
    run.cell_dir = fs::path(options.csm).parent_path();
    std::string fitted_path = (run.cell_dir / "csm_fitted.sp").string();
    bool any_fitted = false;
    for (const auto& model : cell.models) any_fitted = any_fitted || model.fitted();
    run.fitted = any_fitted || fs::exists(fitted_path) ? read_model_file(fitted_path) : ModelFile{};
    for (const auto& model : cell.models)
        if (model.fitted() && !run.fitted.find(model.name))
            throw InputError(fitted_path, 0, "has no subcircuit " + model.name + " of the fitted model " + model.pending_key(cell.cell));

    run.nldm_path = options.nldm;
    run.nldm = read_json_file(options.nldm, "NLDM tables");
    if (!run.nldm.is_object() || run.nldm.value("cell", "") != cell.cell)
        throw InputError(options.nldm, 0, "is not the NLDM file of " + cell.cell);

    CellSetup& setup = run.setup;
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
    return run;
}

fs::path playback_run_folder(const PlaybackRun& run, const std::string& work) {
    return fs::absolute(work) / "runs" / run.corner.name / run.cell.cell / "playback";
}

void prepare_playback_folders(PlaybackRun& run, const std::string& work) {
    run.work = fs::absolute(work);
    run.setup.model_file = write_model_file(run.config, run.corner, run.setup.template_dir, run.work.string());
    run.run_dir = playback_run_folder(run, work);
    run.failed_dir = run.cell_dir / "playback_failed";
    fs::remove_all(run.failed_dir);
}

// JOBS
// Each fitted model gets its own file, so that a model deck stays in the cache while another
// model of the cell changes.

void plan_playback(PlaybackRun& run) {
    const PlaybackConfig& playback = run.playback;
    for (size_t m = 0; m < run.cell.models.size(); ++m) {
        const CsmModel& model = run.cell.models[m];
        if (!model.fitted()) continue;
        ++run.fitted_count;
        auto table = transition_table(run.nldm, model, run.nldm_path);
        if (!table) {
            run.unplayable[m] = "nldm.json has no " + name(model.output_edge) + "_transition table of " + model.related_pin + "->" +
                                model.pin + ", so the time step is unknown";
            continue;
        }
        run.model_paths[m] = (run.run_dir / "models" / (model.name + ".sp")).string();
        write_if_changed(run.model_paths[m], model_file_text(run.fitted, {model.name}));
        // a disable edge holds its output, so its one point a shape takes no load
        if (model.releases()) {
            for (size_t s = 0; s < playback.shapes.size(); ++s) {
                double transition = std::max(interpolate(*table, input_slew_ns(playback.shapes[s]), 0.0), 0.0);
                run.jobs.push_back({m, s, 0, playback_stop_ns(playback.shapes[s], transition), transition});
            }
            continue;
        }
        for (size_t s = 0; s < playback.shapes.size(); ++s)
            for (size_t l = 0; l < playback.loads.size(); ++l) {
                double index = table_load_pf(run.nldm, model.pin, playback.loads[l].total_pf(), run.nldm_path);
                double transition = std::max(interpolate(*table, input_slew_ns(playback.shapes[s]), index), 0.0);
                run.jobs.push_back({m, s, l, playback_stop_ns(playback.shapes[s], transition), transition});
            }
    }
}

void print_playback_plan(const PlaybackRun& run, int jobs, std::ostream& out) {
    size_t point_count = run.playback.shapes.size() * run.playback.loads.size();
    out << run.cell.cell << " at " << run.corner.name << ": playing back " << run.fitted_count << " of " << run.cell.models.size()
        << " models at " << point_count << " points each, a disable model at " << run.playback.shapes.size()
        << " with its output held, " << jobs << " ngspice runs at a time\n";
}

// RUNS
// A point whose measure fails or whose output has not settled is run again with its stop time
// doubled, at most twice, then it misses with its reason.

AttemptDecks attempt_decks(const PlaybackRun& run, const std::vector<PlaybackJob>& pending, Side side, int attempt) {
    std::map<std::pair<size_t, size_t>, std::vector<PlaybackJob>> by_deck;
    for (const auto& job : pending) by_deck[{job.model, job.shape}].push_back(job);
    AttemptDecks result;
    for (const auto& [which, deck_jobs] : by_deck) {
        const CsmModel& model = run.cell.models[which.first];
        const InputShape& shape = run.playback.shapes[which.second];
        const std::string& model_path = run.model_paths.at(which.first);
        std::string name = side_name(side) + "_" + model.name + "_" + shape.name + "_a" + std::to_string(attempt);
        if (model.releases()) {
            result.decks.push_back(release_deck(run.setup, model, shape, deck_jobs.front().stop_ns, side, model_path, name));
        } else {
            std::vector<PointRequest> requests;
            for (const auto& job : deck_jobs) requests.push_back({run.playback.loads[job.load], job.stop_ns, job.transition_ns});
            result.decks.push_back(playback_deck(run.setup, model, shape, requests, side, model_path, name));
        }
        result.owners.push_back(deck_jobs);
    }
    return result;
}

PointValues deck_values(const DeckResult& result, size_t points) {
    std::vector<int> ids;
    for (size_t k = 0; k < points; ++k) ids.push_back(static_cast<int>(k));
    PointValues values = read_points(result.lines, ids, 3);
    if (!result.ran) {
        values.values.clear();
        for (int id : ids) values.failed[id] = result.message;
    }
    return values;
}

PointOutcome point_outcome(const CsmModel& model, const DeckResult& result, const PointValues& values, int id, double vdd) {
    PointOutcome outcome;
    if (model.releases()) {
        ReleaseOutcome release = read_release(result.lines);
        if (!result.ran) {
            release = {};
            release.status = "no_crossing";
            release.reason = "no crossing (" + result.message + ")";
        }
        if (release.release_s) {
            outcome.measured = true;
            outcome.delay_ps = rounded_ps(*release.release_s);
            return outcome;
        }
        outcome.status = release.status;
        outcome.reason = release.reason;
    } else if (values.values.count(id)) {
        const auto& v = values.values.at(id);
        double final_level = model.output_edge == RiseFall::rise ? vdd : 0.0;
        if (std::fabs(v[2] - final_level) <= kSettledShare * vdd) {
            outcome.measured = true;
            outcome.delay_ps = rounded_ps(v[0]);
            outcome.slew_ps = rounded_ps(v[1]);
            return outcome;
        }
        outcome.status = "not_settled";
        outcome.reason = "output at " + spice_number(v[2]) + " V at the stop time";
    } else {
        outcome.status = "no_crossing";
        outcome.reason = "no crossing (" + (values.failed.count(id) ? values.failed.at(id) : std::string("no result")) + ")";
    }
    return outcome;
}

SideRecord play_side(const PlaybackRun& run, Runner& runner, Side side) {
    SideRecord record;
    std::vector<PlaybackJob> pending = run.jobs;
    for (int attempt = 0; attempt <= kStopDoublings && !pending.empty(); ++attempt) {
        AttemptDecks batch = attempt_decks(run, pending, side, attempt);

        auto start = std::chrono::steady_clock::now();
        auto results =
            runner.run(batch.decks, run.cell.cell + " " + side_name(side) + (attempt ? " retry " + std::to_string(attempt) : ""));
        record.seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

        std::vector<PlaybackJob> retry;
        for (size_t d = 0; d < batch.decks.size(); ++d) {
            const std::vector<PlaybackJob>& owners = batch.owners[d];
            ++record.decks;
            if (results[d].cached)
                ++record.cached;
            else
                record.points += static_cast<int>(owners.size());
            PointValues values = deck_values(results[d], owners.size());
            for (size_t k = 0; k < owners.size(); ++k) {
                const PlaybackJob& job = owners[k];
                PointKey key{job.model, job.shape, job.load};
                PointOutcome outcome = point_outcome(run.cell.models[job.model], results[d], values, static_cast<int>(k), run.corner.vdd);
                if (outcome.measured) {
                    record.outcomes[key] = outcome;
                    continue;
                }
                if (attempt < kStopDoublings) {
                    PlaybackJob again = job;
                    again.stop_ns *= 2;
                    retry.push_back(again);
                    continue;
                }
                std::string folder = (run.failed_dir / batch.decks[d].name).string();
                runner.keep(batch.decks[d], results[d], folder);
                outcome.reason = side_name(side) + ": " + outcome.reason + " after " + std::to_string(kStopDoublings) +
                                 " stop doublings, run kept in " + folder;
                record.outcomes[key] = outcome;
            }
        }
        pending = retry;
    }
    return record;
}

// JUDGE

std::vector<PlaybackPoint> model_points(const PlaybackRun& run, size_t m, const SideRecord& netlist_side,
                                        const SideRecord& model_side) {
    const CsmModel& model = run.cell.models[m];
    const PlaybackConfig& playback = run.playback;
    std::vector<PlaybackPoint> points;
    size_t load_count = model.releases() ? 1 : playback.loads.size();
    for (size_t s = 0; s < playback.shapes.size(); ++s)
        for (size_t l = 0; l < load_count; ++l) {
            PlaybackPoint point;
            point.model = model.name;
            point.key = model.pending_key(run.cell.cell);
            point.model_class = model.model_class;
            point.timing_type = model.timing_type;
            point.shape = playback.shapes[s].name;
            point.load = model.releases() ? kHeldLoad : playback.loads[l].name;
            // a disable point keeps the specification's bound whatever its class
            point.bound_pct = model.releases() ? kBoundPct : playback.bound_pct(model.model_class);
            point.bound_ps = kBoundFloorPs;
            if (run.unplayable.count(m)) {
                point.status = "miss";
                point.reason = run.unplayable.at(m);
                points.push_back(point);
                continue;
            }
            const PointOutcome& reference = netlist_side.outcomes.at({m, s, l});
            const PointOutcome& candidate = model_side.outcomes.at({m, s, l});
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
    return points;
}

PlaybackJudgement judge_playback(const PlaybackRun& run, const SideRecord& netlist_side, const SideRecord& model_side) {
    PlaybackJudgement judgement;
    for (size_t m = 0; m < run.cell.models.size(); ++m) {
        const CsmModel& model = run.cell.models[m];
        if (!model.fitted()) continue;
        std::vector<PlaybackPoint> points = model_points(run, m, netlist_side, model_side);
        bool passed = true;
        for (const auto& point : points) passed = passed && point.status == "pass";
        if (passed)
            judgement.written.insert(model.name);
        else
            judgement.misses.emplace_back(m, points[worst_point(points)]);
        judgement.rows.insert(judgement.rows.end(), points.begin(), points.end());
    }
    return judgement;
}

// WRITE

void write_playback(const PlaybackRun& run, const PlaybackJudgement& judgement) {
    write_if_changed((run.cell_dir / "playback.csv").string(), playback_csv(judgement.rows));
    write_if_changed((run.cell_dir / "csm.sp").string(), model_file_text(run.fitted, judgement.written));
}

void print_playback_summary(const PlaybackRun& run, const PlaybackJudgement& judgement, const SideRecord& netlist_side,
                            const SideRecord& model_side, std::ostream& out) {
    const CsmCell& cell = run.cell;
    out << cell.cell << " at " << run.corner.name << ": " << judgement.written.size() << " of " << run.fitted_count
        << " fitted models written to csm.sp, " << judgement.misses.size() << " missed\n";
    out << "  netlist: " << rate_text(netlist_side) << "\n";
    out << "  model:   " << rate_text(model_side) << "\n";
    for (const auto& [m, point] : judgement.misses)
        out << "  missed: " << cell.models[m].pending_key(cell.cell) << " (" << cell.models[m].name << "), worst at "
            << describe_worst(point) << "\n";
}

}  // namespace stackarc::csm

namespace stackarc {

int run_playback(const PlaybackOptions& options) {
    using namespace csm;
    PlaybackRun run = read_playback_inputs(options);
    // the run folder is held before any file of the cell is touched
    Runner runner(playback_run_folder(run, options.work).string(), (fs::absolute(options.work) / "cache").string(),
                  options.jobs);
    prepare_playback_folders(run, options.work);

    plan_playback(run);
    print_playback_plan(run, runner.jobs(), std::cerr);

    SideRecord netlist_side = play_side(run, runner, Side::netlist);
    SideRecord model_side = play_side(run, runner, Side::model);

    PlaybackJudgement judgement = judge_playback(run, netlist_side, model_side);
    write_playback(run, judgement);
    print_playback_summary(run, judgement, netlist_side, model_side, std::cerr);
    return 0;
}

}  // namespace stackarc
