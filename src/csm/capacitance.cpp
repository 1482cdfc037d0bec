#include "csm/capacitance.h"

#include <algorithm>
#include <cmath>

#include <Eigen/SVD>

#include "spice/deck.h"
#include "util/error.h"

namespace stackarc::csm {

namespace {

// Interval of x on an axis and the share of the way through it, clamped to the axis
std::pair<size_t, double> locate(const std::vector<double>& axis, double x) {
    x = std::clamp(x, axis.front(), axis.back());
    size_t k = std::upper_bound(axis.begin(), axis.end(), x) - axis.begin();
    k = std::clamp<size_t>(k, 1, axis.size() - 1) - 1;
    return {k, (x - axis[k]) / (axis[k + 1] - axis[k])};
}

std::string pwl(const std::string& argument, const std::vector<std::pair<double, double>>& points) {
    std::string text = "pwl(" + argument;
    for (const auto& [x, y] : points) text += "," + spice_number(x) + "," + spice_number(y);
    return text + ")";
}

}  // namespace

void check_table(const VoltageTable& table, const std::string& what) {
    for (const auto* axis : {&table.vin, &table.vout}) {
        if (axis->size() < 2) throw RunError(what + ": an axis has fewer than 2 points");
        for (size_t k = 1; k < axis->size(); ++k)
            if (!((*axis)[k] > (*axis)[k - 1])) throw RunError(what + ": an axis is not increasing");
    }
    if (table.values.size() != table.vin.size()) throw RunError(what + ": rows do not match the input axis");
    for (const auto& row : table.values) {
        if (row.size() != table.vout.size()) throw RunError(what + ": a row does not match the output axis");
        for (double value : row)
            if (!std::isfinite(value)) throw RunError(what + ": a value is not a number");
    }
}

double interpolate(const VoltageTable& table, double vin, double vout) {
    auto [i, s] = locate(table.vin, vin);
    auto [j, t] = locate(table.vout, vout);
    const auto& v = table.values;
    return (1 - s) * ((1 - t) * v[i][j] + t * v[i][j + 1]) + s * ((1 - t) * v[i + 1][j] + t * v[i + 1][j + 1]);
}

namespace {

struct Factors {
    std::vector<std::vector<double>> in, out;  // f_r at the input points and g_r at the output points
};

Factors factor_table(const VoltageTable& table, double tolerance) {
    check_table(table, "capacitance table");
    Eigen::MatrixXd values(table.vin.size(), table.vout.size());
    for (size_t i = 0; i < table.vin.size(); ++i)
        for (size_t j = 0; j < table.vout.size(); ++j) values(i, j) = table.values[i][j];
    Eigen::JacobiSVD<Eigen::MatrixXd> svd(values, Eigen::ComputeThinU | Eigen::ComputeThinV);
    const auto& sigma = svd.singularValues();
    Factors factors;
    if (sigma.size() == 0 || sigma(0) == 0) return factors;
    // a term below 1e-12 of the largest carries only roundoff
    double floor = std::max(tolerance, 1e-12) * sigma(0);
    for (Eigen::Index r = 0; r < sigma.size() && sigma(r) > floor; ++r) {
        std::vector<double> in, out;
        for (Eigen::Index i = 0; i < values.rows(); ++i) in.push_back(svd.matrixU()(i, r) * sigma(r));
        for (Eigen::Index j = 0; j < values.cols(); ++j) out.push_back(svd.matrixV()(j, r));
        factors.in.push_back(in);
        factors.out.push_back(out);
    }
    return factors;
}

}  // namespace

int interpolation_terms(const VoltageTable& table, double tolerance) {
    return static_cast<int>(factor_table(table, tolerance).in.size());
}

std::string interpolation_expression(const VoltageTable& table, const std::string& vin, const std::string& vout,
                                     double tolerance) {
    Factors factors = factor_table(table, tolerance);
    if (factors.in.empty()) return "0";
    const auto& x = table.vin;
    const auto& y = table.vout;
    std::string in = "min(max(" + vin + "," + spice_number(x.front()) + ")," + spice_number(x.back()) + ")";
    std::string out = "min(max(" + vout + "," + spice_number(y.front()) + ")," + spice_number(y.back()) + ")";
    std::string text;
    for (size_t r = 0; r < factors.in.size(); ++r) {
        std::vector<std::pair<double, double>> first, second;
        for (size_t i = 0; i < x.size(); ++i) first.push_back({x[i], factors.in[r][i]});
        for (size_t j = 0; j < y.size(); ++j) second.push_back({y[j], factors.out[r][j]});
        text += (text.empty() ? "" : "+") + pwl(in, first) + "*" + pwl(out, second);
    }
    return text;
}

std::string curve_expression(const std::vector<double>& x, const std::vector<double>& y, const std::string& argument) {
    if (x.size() < 2 || x.size() != y.size()) throw RunError("a curve needs as many values as points, and 2 at least");
    for (size_t k = 1; k < x.size(); ++k)
        if (!(x[k] > x[k - 1])) throw RunError("a curve's axis is not increasing");
    std::vector<std::pair<double, double>> points;
    for (size_t k = 0; k < x.size(); ++k) {
        if (!std::isfinite(y[k])) throw RunError("a curve value is not a number");
        points.push_back({x[k], y[k]});
    }
    return pwl("min(max(" + argument + "," + spice_number(x.front()) + ")," + spice_number(x.back()) + ")", points);
}

}  // namespace stackarc::csm
