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

// The same interpolation as an ngspice B-source expression: the table is split by its singular value
// decomposition into a sum of products f(vin) g(vout), each factor a pwl() over its axis, so that the
// sum is the bilinear interpolation of the table. Terms whose singular value lies below `tolerance`
// times the largest are left out, and each changes no value by more than its singular value; 0
// keeps every term that carries anything. Every pwl()
// has points at both ends of the grid and its argument is clamped to them, because ngspice
// extrapolates past a table's ends.
std::string interpolation_expression(const VoltageTable& table, const std::string& vin, const std::string& vout,
                                     double tolerance = 0);

// Terms that interpolation_expression writes for a table at a tolerance
int interpolation_terms(const VoltageTable& table, double tolerance);

// Piecewise-linear curve y(x) as an ngspice expression of `argument`, clamped to the ends of x
std::string curve_expression(const std::vector<double>& x, const std::vector<double>& y, const std::string& argument);

// Throws RunError for an axis that is not increasing, has fewer than 2 points or does not match the values
void check_table(const VoltageTable& table, const std::string& what);

}  // namespace stackarc::csm
