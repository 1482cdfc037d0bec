#pragma once

#include <string>
#include <vector>

namespace stackarc {

struct Table {
    std::vector<double> index_1;              // input transition (ns)
    std::vector<double> index_2;              // total output load (pF)
    std::vector<std::vector<double>> values;  // values[i][j] at (index_1[i], index_2[j])
};

// Bilinear interpolation as OpenSTA does it: the interval is found on each axis and clamped to the
// first or last one, so points outside the table are extrapolated linearly.
double interpolate(const Table& table, double x1, double x2);

std::vector<double> geometric_axis(double first, double last, int count);

// A probe is missed when interpolation is off by more than both pct percent and ps picoseconds
bool probe_missed(double interpolated, double simulated, double pct, double ps);

// Excess of a probe error over its bound (above 1 is a miss)
double probe_excess(double interpolated, double simulated, double pct, double ps);

enum class Axis { none, slew, load };

// Picks the axis whose second difference explains more of the interpolation error in grid cell
// (i, j), judged from the neighbouring grid points; an axis already at `cap` points is not picked.
Axis refinement_axis(const Table& table, size_t i, size_t j, int cap);

// A table with its simulated values at the centre of every grid cell
struct ProbedTable {
    Table table;
    std::vector<std::vector<double>> centres;  // centres[i][j] between index i, i+1 and j, j+1
};

struct Refinement {
    std::vector<double> new_slews;  // rows to add, at cell centres
    std::vector<double> new_loads;  // columns to add
    double worst_excess = 0;        // worst centre error over its bound, before the additions
};

// Adds a row or a column through every grid cell whose centre misses in any of the tables, which
// share one grid, while an axis has fewer than `cap` points
Refinement plan_refinement(const std::vector<ProbedTable>& tables, double pct, double ps, int cap);

// One state's delay and transition tables of one output edge, on a shared grid
struct StateTables {
    std::string label;
    Table delay;
    Table transition;
};

// Entry by entry, the state with the slowest delay; its transition goes with it. Returns for each
// entry the index of the chosen state in `which` when it is given.
StateTables slowest_state(const std::vector<StateTables>& states, std::vector<std::vector<size_t>>* which = nullptr);

}  // namespace stackarc
