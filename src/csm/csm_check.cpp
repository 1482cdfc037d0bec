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

struct CellFiles {
    std::string path;
    CsmCell cell;
    std::vector<PlaybackPoint> rows;
    ModelFile written;
    ModelFile fitted;  // what playback ran
};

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

}  // namespace

int check_csm(const CheckCsmOptions& options, std::ostream& report) {
    PlaybackConfig playback = read_playback_config(options.config);
    liberty::PendingList pending = liberty::read_pending_file(options.pending);

    // Every file is read before the first finding, so an unreadable one stops the check whole
    std::vector<CellFiles> cells;
    std::set<std::string> names;
    for (const auto& path : options.csm) {
        cells.push_back(read_cell_files(path));
        if (!names.insert(cells.back().cell.cell).second)
            throw InputError(path, 0, "cell " + cells.back().cell.cell + " has a second csm.json");
    }

    int models = 0, written_models = 0, pending_models = 0, missing_models = 0;
    int failing_points = 0, unplayed = 0, stale_rows = 0, foreign = 0, changed = 0;
    for (const auto& files : cells) {
        const CsmCell& cell = files.cell;
        std::map<std::string, const CsmModel*> by_name;
        std::map<std::string, const CsmModel*> by_key;
        for (const auto& model : cell.models) {
            by_name[model.name] = &model;
            by_key[model.pending_key(cell.cell)] = &model;
        }
        std::map<std::string, std::vector<const PlaybackPoint*>> rows;
        for (const auto& row : files.rows) rows[row.model].push_back(&row);

        // WRITTEN MODELS
        std::set<std::string> written;
        for (const auto& subcircuit : files.written.subcircuits) {
            written.insert(subcircuit.name);
            auto found = by_name.find(subcircuit.name);
            if (found == by_name.end() || !found->second->fitted()) {
                report << "foreign model: " << cell.cell << " " << subcircuit.name << " is in csm.sp but is no fitted model of "
                       << files.path << "\n";
                ++foreign;
                continue;
            }
            const CsmModel& model = *found->second;
            std::string key = model.pending_key(cell.cell);
            // a written model must be exactly the text that playback ran, so that nothing between
            // the two can change a model unseen
            const Subcircuit* played_text = files.fitted.find(subcircuit.name);
            if (!played_text || played_text->text != subcircuit.text) {
                report << "written model differs from the one played back: " << key << "\n";
                ++changed;
                continue;
            }
            // a disable point is judged by the specification's bound on its release time alone
            double pct = model.releases() ? kBoundPct : playback.bound_pct(model.model_class);
            std::set<std::string> played;
            for (const PlaybackPoint* row : rows[model.name]) {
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
                ++failing_points;
            }
            std::vector<std::string> loads;
            if (model.releases()) loads.push_back(kHeldLoad);
            else
                for (const auto& load : playback.loads) loads.push_back(load.name);
            for (const auto& shape : playback.shapes)
                for (const auto& load : loads)
                    if (!played.count(shape.name + "/" + load)) {
                        report << "written model not played back: " << key << " has no row at " << shape.name << "/" << load << "\n";
                        ++unplayed;
                    }
        }

        // OMITTED MODELS
        for (const auto& model : cell.models) {
            ++models;
            std::string key = model.pending_key(cell.cell);
            const auto& model_rows = rows[model.name];
            if (model.fitted() && model_rows.empty()) {
                report << "fitted model not played back: " << key << " has no row in playback.csv\n";
                ++unplayed;
            }
            if (written.count(model.name)) {
                ++written_models;
                continue;
            }
            if (pending.names(key)) {
                ++pending_models;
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
            ++missing_models;
        }

        // STALE ROWS
        std::string prefix = "csm:" + cell.cell + "/";
        for (const auto& key : pending.keys) {
            if (key.rfind(prefix, 0) != 0) continue;
            auto found = by_key.find(key);
            if (found == by_key.end()) {
                report << "stale pending row: " << key << " names no model of " << files.path << "\n";
                ++stale_rows;
            } else if (written.count(found->second->name)) {
                report << "stale pending row: " << key << " names a model written in csm.sp\n";
                ++stale_rows;
            }
        }
    }

    report << "check-csm: " << cells.size() << " cells, " << models << " models: " << written_models << " written, "
           << pending_models << " pending, " << missing_models << " missing; "
           << failing_points
           << " written points over their bound, " << unplayed << " not played back, " << foreign << " foreign, " << changed
           << " changed since playback, " << stale_rows << " stale pending rows\n";
    int findings = missing_models + failing_points + unplayed + foreign + changed + stale_rows;
    return findings ? 1 : 0;
}

}  // namespace stackarc::csm

namespace stackarc {

int run_check_csm(const CheckCsmOptions& options) { return csm::check_csm(options, std::cout); }

}  // namespace stackarc
