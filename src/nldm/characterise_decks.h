#pragma once

#include <algorithm>
#include <map>
#include <string>
#include <vector>

#include "spice/cell_deck.h"
#include "spice/deck.h"
#include "timing/words.h"

namespace stackarc {

// Table of one output edge of one sensitising state
struct StateEdgeTable {
    size_t arc = 0;
    size_t state = 0;
    std::string related_pin;
    std::string pin;
    RiseFall input_edge = RiseFall::rise;
    RiseFall output_edge = RiseFall::rise;
    std::map<std::string, int> side;
    std::string label;        // A->Y/B&C&D/rise
    TimingType timing_type = TimingType::combinational;
    double output_start_v = -1;  // level an enabled three-state output starts from, or -1
};

bool is_disable(const StateEdgeTable& table);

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

// STOP TIMES
double stop_ns(double slew_ns, double load_pf, const Estimate& estimate);
double disable_stop_ns(double slew_ns);

// Builds the deck of a list of (slew ns, load pF, stop ns) points for one state-edge table
Deck table_deck(const CellSetup& setup, const StateEdgeTable& table, const std::vector<std::vector<double>>& points,
                const std::string& name);

// Capacitor placed at an output for a load index: the index less the pin's own capacitance
double placed_load_pf(const CellSetup& setup, const std::string& pin, double load_pf);

// Builds the deck of a list of (slew ns, stop ns) points of a disable table, its output held at VDD/2
Deck disable_deck(const CellSetup& setup, const StateEdgeTable& table, const std::vector<std::vector<double>>& points,
                  const std::string& name);

// Builds the rise and fall charge deck of a three-state output with the driver off; levels holds every input
Deck off_capacitance_deck(const CellSetup& setup, const std::string& output, const std::map<std::string, int>& levels,
                          double slew_ns);

// Builds the rise and fall charge deck of one input pin; the state is that of an arc from the pin
Deck capacitance_deck(const CellSetup& setup, const std::string& input, const std::string& output,
                      const std::map<std::string, int>& side, double load_pf, double slew_ns);

}  // namespace stackarc
