#pragma once

#include <algorithm>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "nldm/config.h"
#include "spice/cell_deck.h"
#include "nldm/table.h"
#include "spice/runner.h"

namespace stackarc {

// Table of one output edge of one sensitising state
struct StateEdgeTable {
    size_t arc = 0;
    size_t state = 0;
    std::string related_pin;
    std::string pin;
    std::string input_edge;   // rise or fall
    std::string output_edge;
    std::map<std::string, int> side;
    std::string label;        // A->Y/B&C&D/rise
    std::string timing_type = "combinational";
    double output_start_v = -1;  // level an enabled three-state output starts from, or -1
};

struct PointResult {
    double delay_ns = 0;
    double transition_ns = 0;
};

// A line of output transition against load at one input transition
struct Estimate {
    double intercept_ns = 0;  // output transition at zero load
    double slope_ns_per_pf = 0;

    double at(double load_pf) const { return std::max(intercept_ns + slope_ns_per_pf * load_pf, 0.0); }
};

// Output transition expected between the fastest-input and the slowest-input lines, linear in the
// input transition, which is clamped to the axis
double expected_transition_ns(const Estimate& fast, const Estimate& slow, double slew_ns, double load_pf, double fastest_ns,
                              double slowest_ns);

// Builds the deck of a list of (slew ns, load pF, stop ns) points for one series
Deck table_deck(const CellSetup& setup, const StateEdgeTable& series, const std::vector<std::vector<double>>& points,
                const std::string& name);

// Capacitor placed at an output for a load index: the index less the pin's own capacitance
double placed_load_pf(const CellSetup& setup, const std::string& pin, double load_pf);

// Builds the deck of a list of (slew ns, stop ns) points of a disable series, its output held at VDD/2
Deck disable_deck(const CellSetup& setup, const StateEdgeTable& series, const std::vector<std::vector<double>>& points,
                  const std::string& name);

// Why a disable point's measures (delay s, output current before the edge A, at the stop time A)
// are not taken, or an empty string
std::string disable_point_failure(const std::vector<double>& measures);

// Builds the rise and fall charge deck of a three-state output with the driver off; levels holds every input
Deck off_capacitance_deck(const CellSetup& setup, const std::string& output, const std::map<std::string, int>& levels,
                          double slew_ns);

// Capacitance of a three-state output from its (rise, fall) pairs, one per driver-off state: the
// larger of the states' mean values
double larger_off_capacitance(const std::vector<std::pair<double, double>>& states);

// Builds the rise and fall charge deck of one input pin; the state is that of an arc from the pin
Deck capacitance_deck(const CellSetup& setup, const std::string& input, const std::string& output,
                      const std::map<std::string, int>& side, double load_pf, double slew_ns);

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
    std::string sense;
    std::map<std::string, StateTables> edges;  // by output edge
};

// Arcs without a condition of one pin pair, positive_unate first: one for each sense among the
// states, merging only that sense's states by slowest_state. A non-unate pair (mux2i_1 S to Y) gets both.
std::vector<SenseTables> default_arcs_by_sense(const std::vector<std::string>& senses,
                                               const std::vector<std::map<std::string, StateTables>>& states);

// Pin capacitance in pF from the charges of a capacitance deck's point line (rise, fall)
std::pair<double, double> capacitance_from_charges(double charge_rise, double charge_fall, double vdd);

}  // namespace stackarc
