#pragma once

#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "csm/playback_config.h"
#include "nldm/table.h"
#include "spice/cell_deck.h"
#include "spice/deck.h"
#include "timing/words.h"

namespace stackarc::csm {

// Load name of a disable point: the output is held at VDD/2, so the placed loads play no part and
// each input shape gives one point
constexpr const char* kHeldLoad = "held_half_vdd";

// Share of the output current before the edge that a disable edge must fall to
constexpr double kReleaseShare = 0.1;

// CSM.JSON
struct CsmModel {
    std::string name;  // subcircuit name in csm_fitted.sp
    std::string related_pin;
    std::string pin;
    TimingType timing_type = TimingType::combinational;
    size_t state = 0;
    std::map<std::string, int> side;
    std::optional<std::string> when;
    RiseFall input_edge = RiseFall::rise;
    RiseFall output_edge = RiseFall::rise;
    std::string model_class;  // single/1, chain/2+
    std::string status;       // fitted, not_built or failed
    std::string reason;

    std::string label() const;                                // A->Y/always/rise
    std::string pending_key(const std::string& cell) const;  // csm:CELL/A->Y/always/rise
    bool fitted() const { return status == "fitted"; }
    bool enables() const { return timing_type == TimingType::three_state_enable; }
    bool releases() const { return timing_type == TimingType::three_state_disable; }
};

struct CsmCell {
    std::string cell;
    std::string corner;
    double vdd = 0;
    std::string netlist;
    std::vector<std::string> ports;
    std::string power, ground, nwell, pwell;
    std::vector<CsmModel> models;
};

CsmCell read_csm_text(const std::string& text, const std::string& source);
CsmCell read_csm_file(const std::string& path);

// MODEL FILES
// A subcircuit with the comment lines just above it
struct Subcircuit {
    std::string name;
    std::string text;
};

// Lines outside the subcircuits and their comments (a title, .include or .param lines) form the
// preamble, which every model needs
struct ModelFile {
    std::string preamble;
    std::vector<Subcircuit> subcircuits;

    const Subcircuit* find(const std::string& name) const;
};

ModelFile read_model_file_text(const std::string& text, const std::string& source);
ModelFile read_model_file(const std::string& path);

// The preamble and the named subcircuits, in the file's order
std::string model_file_text(const ModelFile& file, const std::set<std::string>& names);

// POINTS
enum class Side { netlist, model };

// A disable point holds its release time (50% of the input to the output current at 10% of its
// value before the edge) in the delay fields and has no slew
struct PlaybackPoint {
    std::string model;
    std::string key;
    std::string model_class;
    TimingType timing_type = TimingType::combinational;
    std::string shape;
    std::string load;
    std::optional<double> netlist_delay_ps, model_delay_ps;
    std::optional<double> netlist_slew_ps, model_slew_ps;
    double bound_pct = kBoundPct;
    double bound_ps = kBoundFloorPs;
    std::string status;  // pass, miss, no_crossing, not_settled
    std::string reason;

    bool releases() const { return timing_type == TimingType::three_state_disable; }
    bool measured() const {
        return netlist_delay_ps && model_delay_ps && (releases() || (netlist_slew_ps && model_slew_ps));
    }
};

// |model - netlist| <= max(pct % of |netlist|, floor_ps), in ps
double bound_of(double netlist_ps, double pct, double floor_ps);
bool within_bound(double model_ps, double netlist_ps, double pct, double floor_ps);

// Sets pass or miss, with the reason of a miss, for a point whose four values were measured
void judge(PlaybackPoint& point);

// Largest error of a point over its bound (above 1 misses); a point without values is infinite
double excess(const PlaybackPoint& point);

// Index of the point with the largest excess, the first of equals
size_t worst_point(const std::vector<PlaybackPoint>& points);

// One line on a point's worst error, for the console and check-csm
std::string describe_worst(const PlaybackPoint& point);

// PLAYBACK.CSV
extern const std::vector<std::string> kPlaybackColumns;
std::string playback_csv(const std::vector<PlaybackPoint>& points);
std::vector<PlaybackPoint> read_playback_csv_text(const std::string& text, const std::string& source);
std::vector<PlaybackPoint> read_playback_csv(const std::string& path);

// DECKS
// Load index of a playback point in nldm.json: the placed load, plus the pin's own capacitance
// for a three-state pin, whose tables are indexed by the total net capacitance (pF)
double table_load_pf(const nlohmann::json& nldm, const std::string& pin, double placed_pf, const std::string& source);

struct PointRequest {
    OutputLoad load;
    double stop_ns = 0;
    double transition_ns = 0;  // expected output transition, for the time step
};

// Stop time: the input's settling plus 2.5 expected output transitions plus 0.1 ns
double playback_stop_ns(const InputShape& shape, double transition_ns);

// The netlist side holds the extracted cell with its side inputs at the state's levels; the model
// side holds the model's subcircuit from `model_path`. Input source and loads are the same.
Deck playback_deck(const CellSetup& setup, const CsmModel& model, const InputShape& shape,
                   const std::vector<PointRequest>& points, Side side, const std::string& model_path,
                   const std::string& name);

// A disable edge: the output held at VDD/2 by a source whose current is read, one point a deck.
// It echoes "@point 0 share before" (the current at the stop time as a share of the one before
// the edge, and that one in A) and "@point 1 release" (s).
Deck release_deck(const CellSetup& setup, const CsmModel& model, const InputShape& shape, double stop_ns, Side side,
                  const std::string& model_path, const std::string& name);

struct ReleaseOutcome {
    std::optional<double> release_s;
    std::string status;  // empty when measured, else no_crossing or not_settled
    std::string reason;
};

// Reads a release deck's lines: a current before the edge below 1 nA, a current above 10% of it at
// the stop time or a missing crossing fails the point with its reason
ReleaseOutcome read_release(const std::vector<std::string>& lines);

// The output transition table of a model's arc in nldm.json: the arc with the model's condition,
// else the arc without one of the same sense
std::optional<Table> transition_table(const nlohmann::json& nldm, const CsmModel& model, const std::string& source);

}  // namespace stackarc::csm
