#pragma once

#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "nldm/table.h"

namespace stackarc {

struct CheckThreeStateOptions {
    std::string config;
    std::string corner;
    std::string work;                // run folders and cache root
    std::vector<std::string> arcs;   // arcs.json files
    std::vector<std::string> nldm;   // nldm.json files, in the order of arcs
    int jobs = 0;
};

// The specification's bound on a table entry against ngspice
constexpr double kTableBoundPct = 5.0;
constexpr double kTableBoundPs = 2.0;

// A grid point near the middle of the table and a point between grid points in both axes
std::vector<std::pair<double, double>> three_state_check_points(const Table& table);

// Capacitor to place for a load index at a three-state pin of nldm.json: the index less the pin's
// driver-off capacitance; a missing capacitance or an index at or below it is an error
double three_state_placed_pf(const nlohmann::json& nldm, const std::string& pin, double index_pf);

// Empty when a table value lies within the bound of the simulated one, else why not
std::string three_state_point_miss(double table_ns, double simulated_ns);

int run_check_three_state(const CheckThreeStateOptions& options);

}  // namespace stackarc
