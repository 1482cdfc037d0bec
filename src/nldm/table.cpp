#include "nldm/table.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <stdexcept>

namespace stackarc {

namespace {

// Lower index of the interval used for x, clamped so that the last interval extrapolates
size_t interval(const std::vector<double>& axis, double x) {
    if (axis.size() < 2) return 0;
    size_t upper = std::upper_bound(axis.begin(), axis.end(), x) - axis.begin();
    if (upper == 0) return 0;
    return std::min(upper - 1, axis.size() - 2);
}

double second_difference(const std::vector<double>& x, const std::vector<double>& y, size_t k) {
    double left = (y[k] - y[k - 1]) / (x[k] - x[k - 1]);
    double right = (y[k + 1] - y[k]) / (x[k + 1] - x[k]);
    return 2.0 * (right - left) / (x[k + 1] - x[k - 1]);
}

// Estimated error of linear interpolation at the middle of [k, k+1], h^2 |f''| / 8, taken from the
// nearest triple of points around the interval
double midpoint_error(const std::vector<double>& x, const std::vector<double>& y, size_t k) {
    if (x.size() < 3) return 0;
    double curvature = 0;
    if (k >= 1) curvature = std::max(curvature, std::fabs(second_difference(x, y, k)));
    if (k + 2 < x.size()) curvature = std::max(curvature, std::fabs(second_difference(x, y, k + 1)));
    double h = x[k + 1] - x[k];
    return h * h * curvature / 8.0;
}

}  // namespace

double interpolate(const Table& table, double x1, double x2) {
    const auto& a = table.index_1;
    const auto& b = table.index_2;
    if (a.empty() || b.empty() || table.values.size() != a.size())
        throw std::invalid_argument("interpolate: table shape does not match its indices");
    for (const auto& row : table.values)
        if (row.size() != b.size()) throw std::invalid_argument("interpolate: table shape does not match its indices");

    if (a.size() == 1 && b.size() == 1) return table.values[0][0];
    size_t i = interval(a, x1);
    size_t j = interval(b, x2);
    double t = a.size() == 1 ? 0.0 : (x1 - a[i]) / (a[i + 1] - a[i]);
    double u = b.size() == 1 ? 0.0 : (x2 - b[j]) / (b[j + 1] - b[j]);
    size_t i1 = a.size() == 1 ? i : i + 1;
    size_t j1 = b.size() == 1 ? j : j + 1;
    const auto& v = table.values;
    return (1 - t) * (1 - u) * v[i][j] + t * (1 - u) * v[i1][j] + (1 - t) * u * v[i][j1] + t * u * v[i1][j1];
}

std::vector<double> geometric_axis(double first, double last, int count) {
    if (count < 2 || first <= 0 || last <= first) throw std::invalid_argument("geometric_axis: bad range");
    std::vector<double> axis(count);
    for (int k = 0; k < count; ++k) axis[k] = first * std::pow(last / first, static_cast<double>(k) / (count - 1));
    axis.back() = last;
    return axis;
}

double probe_excess(double interpolated, double simulated, double pct, double ps) {
    double bound = std::max(std::fabs(simulated) * pct / 100.0, ps * 1e-3);
    return std::fabs(interpolated - simulated) / bound;
}

bool probe_missed(double interpolated, double simulated, double pct, double ps) {
    return probe_excess(interpolated, simulated, pct, ps) > 1.0;
}

Axis refinement_axis(const Table& table, size_t i, size_t j, int cap) {
    const auto& a = table.index_1;
    const auto& b = table.index_2;
    bool slew_open = static_cast<int>(a.size()) < cap;
    bool load_open = static_cast<int>(b.size()) < cap;
    if (!slew_open && !load_open) return Axis::none;
    if (!slew_open) return Axis::load;
    if (!load_open) return Axis::slew;

    double slew_error = 0;
    double load_error = 0;
    for (size_t jj : {j, j + 1}) {
        std::vector<double> column(a.size());
        for (size_t k = 0; k < a.size(); ++k) column[k] = table.values[k][jj];
        slew_error = std::max(slew_error, midpoint_error(a, column, i));
    }
    for (size_t ii : {i, i + 1}) load_error = std::max(load_error, midpoint_error(b, table.values[ii], j));
    return slew_error >= load_error ? Axis::slew : Axis::load;
}

Refinement plan_refinement(const std::vector<ProbedTable>& tables, double pct, double ps, int cap) {
    Refinement plan;
    if (tables.empty()) return plan;
    const auto& slews = tables.front().table.index_1;
    const auto& loads = tables.front().table.index_2;
    std::set<double> rows, columns;
    for (const auto& probed : tables) {
        const Table& table = probed.table;
        if (table.index_1 != slews || table.index_2 != loads || probed.centres.size() + 1 != slews.size())
            throw std::invalid_argument("plan_refinement: tables are not on one grid");
        for (size_t i = 0; i + 1 < slews.size(); ++i) {
            if (probed.centres[i].size() + 1 != loads.size())
                throw std::invalid_argument("plan_refinement: centre values do not match the grid");
            for (size_t j = 0; j + 1 < loads.size(); ++j) {
                double x = 0.5 * (slews[i] + slews[i + 1]);
                double y = 0.5 * (loads[j] + loads[j + 1]);
                double excess = probe_excess(interpolate(table, x, y), probed.centres[i][j], pct, ps);
                plan.worst_excess = std::max(plan.worst_excess, excess);
                if (excess <= 1.0) continue;
                Axis axis = refinement_axis(table, i, j, cap);
                bool rows_open = static_cast<int>(slews.size() + rows.size()) < cap;
                bool columns_open = static_cast<int>(loads.size() + columns.size()) < cap;
                if (axis == Axis::slew && !rows_open && columns_open) axis = Axis::load;
                if (axis == Axis::load && !columns_open && rows_open) axis = Axis::slew;
                if (axis == Axis::slew && rows_open) rows.insert(x);
                if (axis == Axis::load && columns_open) columns.insert(y);
            }
        }
    }
    plan.new_slews.assign(rows.begin(), rows.end());
    plan.new_loads.assign(columns.begin(), columns.end());
    return plan;
}

StateTables slowest_state(const std::vector<StateTables>& states, std::vector<std::vector<size_t>>* which) {
    if (states.empty()) throw std::invalid_argument("slowest_state: no states");
    StateTables out = states.front();
    out.label = "slowest";
    const size_t rows = out.delay.index_1.size();
    const size_t columns = out.delay.index_2.size();
    for (const auto& state : states)
        if (state.delay.index_1 != out.delay.index_1 || state.delay.index_2 != out.delay.index_2 ||
            state.transition.index_1 != out.delay.index_1 || state.transition.index_2 != out.delay.index_2)
            throw std::invalid_argument("slowest_state: states are not on one grid");
    if (which) which->assign(rows, std::vector<size_t>(columns, 0));

    for (size_t i = 0; i < rows; ++i) {
        for (size_t j = 0; j < columns; ++j) {
            size_t best = 0;
            for (size_t s = 1; s < states.size(); ++s)
                if (states[s].delay.values[i][j] > states[best].delay.values[i][j]) best = s;
            out.delay.values[i][j] = states[best].delay.values[i][j];
            out.transition.values[i][j] = states[best].transition.values[i][j];
            if (which) (*which)[i][j] = best;
        }
    }
    return out;
}

}  // namespace stackarc
