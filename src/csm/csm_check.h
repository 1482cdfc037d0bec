#pragma once

#include <map>
#include <ostream>
#include <set>
#include <string>
#include <vector>

#include "commands.h"
#include "csm/playback.h"
#include "liberty/arc_check.h"

namespace stackarc::csm {

// Prints one line per finding and a summary. Returns 0 when nothing is found and 1 otherwise;
// a missing or unreadable input throws.
int check_csm(const CheckCsmOptions& options, std::ostream& report);

// STAGES
struct CellFiles {
    std::string path;  // csm.json
    CsmCell cell;
    std::vector<PlaybackPoint> rows;
    ModelFile written;
    ModelFile fitted;  // what playback ran
};

// csm.json with the playback.csv, csm.sp and csm_fitted.sp beside it; rows that do not match
// csm.json fail
CellFiles read_cell_files(const std::string& path);

// Every file is read before the first finding, so an unreadable one stops the check whole
std::vector<CellFiles> read_all_cell_files(const std::vector<std::string>& paths);

struct CellIndex {
    std::map<std::string, const CsmModel*> by_name;
    std::map<std::string, const CsmModel*> by_key;
    std::map<std::string, std::vector<const PlaybackPoint*>> rows;  // by model name
};

CellIndex index_cell(const CellFiles& files);

struct CheckTally {
    int models = 0, written_models = 0, pending_models = 0, missing_models = 0;
    int failing_points = 0, unplayed = 0, stale_rows = 0, foreign = 0, changed = 0;

    int findings() const { return missing_models + failing_points + unplayed + foreign + changed + stale_rows; }
};

// Judges every point of a written model by its numbers and names each shape and load without a row
void check_written_points(const CsmModel& model, const std::string& key, const std::vector<const PlaybackPoint*>& rows,
                          const PlaybackConfig& playback, std::ostream& report, CheckTally& tally);

// Returns the names of the subcircuits in csm.sp
std::set<std::string> check_written_models(const CellFiles& files, const CellIndex& index, const PlaybackConfig& playback,
                                           std::ostream& report, CheckTally& tally);

// A model left out of csm.sp must be named on the pending list
void check_omitted_models(const CellFiles& files, const CellIndex& index, const std::set<std::string>& written,
                          const liberty::PendingList& pending, std::ostream& report, CheckTally& tally);

// A pending row of the cell must name a model of csm.json that is not written
void check_stale_rows(const CellFiles& files, const CellIndex& index, const std::set<std::string>& written,
                      const liberty::PendingList& pending, std::ostream& report, CheckTally& tally);

void print_check_summary(size_t cells, const CheckTally& tally, std::ostream& report);

}  // namespace stackarc::csm
