#pragma once

#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "nldm/characterise_decks.h"
#include "nldm/config.h"
#include "timing/words.h"
#include "nldm/table.h"
#include "spice/runner.h"

namespace stackarc {

struct PointResult {
    double delay_ns = 0;
    double transition_ns = 0;
};

// Why a disable point's measures (delay s, output current before the edge A, at the stop time A)
// are not taken, or an empty string
std::string disable_point_failure(const std::vector<double>& measures);

// Capacitance of a three-state output from its (rise, fall) pairs, one per driver-off state: the
// larger of the states' mean values
double larger_off_capacitance(const std::vector<std::pair<double, double>>& states);

// Why a table point's measures (cell delay s, transition s, output level V at the stop time) are
// not taken, or an empty string
std::string point_failure(const std::vector<double>& measures, double final_level_v, double vdd);

// Largest rise and largest fall capacitance over a pin's states, each taken on its own
std::pair<double, double> largest_capacitance(const std::vector<std::pair<double, double>>& states);

// For each output pin, the smallest of its arcs' maximum loads, so that no arc's transition
// passes the limit inside the grid
std::map<std::string, double> output_max_loads(const std::vector<std::pair<std::string, double>>& per_table);

// Merged tables of one sense
struct SenseTables {
    TimingSense sense = TimingSense::positive_unate;
    std::map<RiseFall, StateTables> edges;  // by output edge
};

// Arcs without a condition of one pin pair, positive_unate first: one for each sense among the
// states, merging only that sense's states by slowest_state. A non-unate pair (mux2i_1 S to Y) gets both.
std::vector<SenseTables> default_arcs_by_sense(const std::vector<TimingSense>& senses,
                                               const std::vector<std::map<RiseFall, StateTables>>& states);

// Pin capacitance in pF from the charges of a capacitance deck's point line (rise, fall)
std::pair<double, double> capacitance_from_charges(double charge_rise, double charge_fall, double vdd);

}  // namespace stackarc
