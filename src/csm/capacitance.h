#pragma once

#include <string>
#include <vector>

namespace stackarc::csm {

// A value over a stage's input and output voltage, values[i][j] at (vin[i], vout[j])
struct VoltageTable {
    std::vector<double> vin, vout;
    std::vector<std::vector<double>> values;
};

// Bilinear between grid points; beyond the grid the nearest edge value holds, as in the written model
double interpolate(const VoltageTable& table, double vin, double vout);

// The same interpolation as an ngspice B-source expression: a sum over the input axis of hat
// functions times a pwl() row over the output axis. Every pwl() has points at both ends of the grid
// and its argument is clamped to them, because ngspice extrapolates past a table's ends.
std::string interpolation_expression(const VoltageTable& table, const std::string& vin, const std::string& vout);

// Piecewise-linear curve y(x) as an ngspice expression of `argument`, clamped to the ends of x
std::string curve_expression(const std::vector<double>& x, const std::vector<double>& y, const std::string& argument);

// Throws RunError for an axis that is not increasing, has fewer than 2 points or does not match the values
void check_table(const VoltageTable& table, const std::string& what);

}  // namespace stackarc::csm
