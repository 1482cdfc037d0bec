#include "csm/csm_check.h"

#include <filesystem>
#include <iostream>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "csm/playback.h"
#include "liberty/arc_check.h"
#include "util/error.h"

namespace stackarc::csm {

namespace fs = std::filesystem;

namespace {

const std::vector<const PlaybackPoint*>& rows_of(const CellIndex& index, const std::string& model) {
    static const std::vector<const PlaybackPoint*> none;
    auto found = index.rows.find(model);
    return found == index.rows.end() ? none : found->second;
}

}  // namespace

// INPUTS

CellFiles read_cell_files(const std::string& path) {
    CellFiles files;
    files.path = path;
    files.cell = read_csm_file(path);
    fs::path folder = fs::path(path).parent_path();
    std::string csv = (folder / "playback.csv").string();
    files.rows = read_playback_csv(csv);
    files.written = read_model_file((folder / "csm.sp").string());
    files.fitted = read_model_file((folder / "csm_fitted.sp").string());

    // rows that do not match csm.json mean the two files are out of step
    std::map<std::string, const CsmModel*> models;
    for (const auto& model : files.cell.models) models[model.name] = &model;
    std::set<std::string> seen;
    for (const auto& row : files.rows) {
        auto found = models.find(row.model);
        if (found == models.end()) throw InputError(csv, 0, "names model " + row.model + ", which " + path + " does not hold");
        if (row.key != found->second->pending_key(files.cell.cell) || row.model_class != found->second->model_class ||
            row.timing_type != found->second->timing_type)
            throw InputError(csv, 0, "key, class or timing type of model " + row.model + " differs from " + path);
        if (!seen.insert(row.model + " " + row.shape + " " + row.load).second)
            throw InputError(csv, 0, "model " + row.model + " has two rows at " + row.shape + "/" + row.load);
    }
    return files;
}

std::vector<CellFiles> read_all_cell_files(const std::vector<std::string>& paths) {
    std::vector<CellFiles> cells;
    std::set<std::string> names;
    for (const auto& path : paths) {
        cells.push_back(read_cell_files(path));
        if (!names.insert(cells.back().cell.cell).second)
            throw InputError(path, 0, "cell " + cells.back().cell.cell + " has a second csm.json");
    }
    return cells;
}

CellIndex index_cell(const CellFiles& files) {
    CellIndex index;
    for (const auto& model : files.cell.models) {
        index.by_name[model.name] = &model;
        index.by_key[model.pending_key(files.cell.cell)] = &model;
    }
    for (const auto& row : files.rows) index.rows[row.model].push_back(&row);
    return index;
}

// WRITTEN MODELS

void check_written_points(const CsmModel& model, const std::string& key, const std::vector<const PlaybackPoint*>& rows,
                          const PlaybackConfig& playback, std::ostream& report, CheckTally& tally) {
    // a disable point is judged by the specification's bound on its release time alone
    double pct = model.releases() ? kBoundPct : playback.bound_pct(model.model_class);
    std::set<std::string> played;
    for (const PlaybackPoint* row : rows) {
        played.insert(row->shape + "/" + row->load);
        bool good = row->status == "pass" && row->measured() &&
                    within_bound(*row->model_delay_ps, *row->netlist_delay_ps, pct, kBoundFloorPs) &&
                    (model.releases() ||
                     within_bound(*row->model_slew_ps, *row->netlist_slew_ps, pct, kBoundFloorPs));
        if (good) continue;
        PlaybackPoint judged = *row;
        judged.bound_pct = pct;
        judged.bound_ps = kBoundFloorPs;
        report << "written model over its bound: " << key << " at " << describe_worst(judged) << "\n";
        ++tally.failing_points;
    }
    std::vector<std::string> loads;
    if (model.releases()) loads.push_back(kHeldLoad);
    else
        for (const auto& load : playback.loads) loads.push_back(load.name);
    for (const auto& shape : playback.shapes)
        for (const auto& load : loads)
            if (!played.count(shape.name + "/" + load)) {
                report << "written model not played back: " << key << " has no row at " << shape.name << "/" << load << "\n";
                ++tally.unplayed;
            }
}

std::set<std::string> check_written_models(const CellFiles& files, const CellIndex& index, const PlaybackConfig& playback,
                                           std::ostream& report, CheckTally& tally) {
    const CsmCell& cell = files.cell;
    std::set<std::string> written;
    for (const auto& subcircuit : files.written.subcircuits) {
        written.insert(subcircuit.name);
        auto found = index.by_name.find(subcircuit.name);
        if (found == index.by_name.end() || !found->second->fitted()) {
            report << "foreign model: " << cell.cell << " " << subcircuit.name << " is in csm.sp but is no fitted model of "
                   << files.path << "\n";
            ++tally.foreign;
            continue;
        }
        const CsmModel& model = *found->second;
        std::string key = model.pending_key(cell.cell);
        // a written model must be exactly the text that playback ran, so that nothing between
        // the two can change a model unseen
        const Subcircuit* played_text = files.fitted.find(subcircuit.name);
        if (!played_text || played_text->text != subcircuit.text) {
            report << "written model differs from the one played back: " << key << "\n";
            ++tally.changed;
            continue;
        }
        check_written_points(model, key, rows_of(index, model.name), playback, report, tally);
    }
    return written;
}

// OMITTED MODELS

void check_omitted_models(const CellFiles& files, const CellIndex& index, const std::set<std::string>& written,
                          const liberty::PendingList& pending, std::ostream& report, CheckTally& tally) {
    const CsmCell& cell = files.cell;
    for (const auto& model : cell.models) {
        ++tally.models;
        std::string key = model.pending_key(cell.cell);
        const auto& model_rows = rows_of(index, model.name);
        if (model.fitted() && model_rows.empty()) {
            report << "fitted model not played back: " << key << " has no row in playback.csv\n";
            ++tally.unplayed;
        }
        if (written.count(model.name)) {
            ++tally.written_models;
            continue;
        }
        if (pending.names(key)) {
            ++tally.pending_models;
            continue;
        }
        std::string why;
        if (!model.fitted()) {
            why = "not built: " + model.reason;
        } else if (model_rows.empty()) {
            why = "not played back";
        } else {
            std::vector<PlaybackPoint> points;
            for (const PlaybackPoint* row : model_rows) points.push_back(*row);
            why = "missed at " + describe_worst(points[worst_point(points)]);
        }
        report << "missing model: " << key << " is not in csm.sp and has no pending row (" << why << ")\n";
        ++tally.missing_models;
    }
}

// STALE ROWS

void check_stale_rows(const CellFiles& files, const CellIndex& index, const std::set<std::string>& written,
                      const liberty::PendingList& pending, std::ostream& report, CheckTally& tally) {
    std::string prefix = "csm:" + files.cell.cell + "/";
    for (const auto& key : pending.keys) {
        if (key.rfind(prefix, 0) != 0) continue;
        auto found = index.by_key.find(key);
        if (found == index.by_key.end()) {
            report << "stale pending row: " << key << " names no model of " << files.path << "\n";
            ++tally.stale_rows;
        } else if (written.count(found->second->name)) {
            report << "stale pending row: " << key << " names a model written in csm.sp\n";
            ++tally.stale_rows;
        }
    }
}

void print_check_summary(size_t cells, const CheckTally& tally, std::ostream& report) {
    report << "check-csm: " << cells << " cells, " << tally.models << " models: " << tally.written_models << " written, "
           << tally.pending_models << " pending, " << tally.missing_models << " missing; "
           << tally.failing_points
           << " written points over their bound, " << tally.unplayed << " not played back, " << tally.foreign << " foreign, "
           << tally.changed << " changed since playback, " << tally.stale_rows << " stale pending rows\n";
}

int check_csm(const CheckCsmOptions& options, std::ostream& report) {
    PlaybackConfig playback = read_playback_config(options.config);
    liberty::PendingList pending = liberty::read_pending_file(options.pending);
    std::vector<CellFiles> cells = read_all_cell_files(options.csm);

    CheckTally tally;
    for (const auto& files : cells) {
        CellIndex index = index_cell(files);
        std::set<std::string> written = check_written_models(files, index, playback, report, tally);
        check_omitted_models(files, index, written, pending, report, tally);
        check_stale_rows(files, index, written, pending, report, tally);
    }
    print_check_summary(cells.size(), tally, report);
    return tally.findings() ? 1 : 0;
}

}  // namespace stackarc::csm

namespace stackarc {

int run_check_csm(const CheckCsmOptions& options) { return csm::check_csm(options, std::cout); }

}  // namespace stackarc
