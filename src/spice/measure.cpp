#include "spice/measure.h"

#include <cmath>
#include <cstdlib>
#include <set>
#include <sstream>

namespace stackarc {

std::vector<std::string> tagged_lines(const std::string& log) {
    std::vector<std::string> lines;
    std::istringstream in(log);
    std::string line;
    while (std::getline(in, line))
        if (line.rfind("@", 0) == 0) lines.push_back(line);
    return lines;
}

namespace {
bool parse_number(const std::string& token, double& value) {
    if (token.empty()) return false;
    char* end = nullptr;
    value = std::strtod(token.c_str(), &end);
    return end == token.c_str() + token.size() && std::isfinite(value);
}
}  // namespace

PointValues read_points(const std::vector<std::string>& lines, const std::vector<int>& expected, size_t count) {
    PointValues result;
    std::set<int> wanted(expected.begin(), expected.end());
    std::map<int, int> seen;

    for (const auto& line : lines) {
        std::istringstream in(line);
        std::string tag, id_token;
        in >> tag >> id_token;
        if (tag != "@point") continue;
        double id_value = 0;
        if (!parse_number(id_token, id_value)) continue;
        int id = static_cast<int>(id_value);
        if (!wanted.count(id)) continue;
        ++seen[id];

        std::vector<std::string> tokens;
        std::string token;
        while (in >> token) tokens.push_back(token);
        if (tokens.size() != count) {
            result.failed[id] = "expected " + std::to_string(count) + " measures, got " + std::to_string(tokens.size()) +
                                " in '" + line + "'";
            continue;
        }
        std::vector<double> values;
        bool good = true;
        for (const auto& field : tokens) {
            double value = 0;
            if (!parse_number(field, value)) {
                result.failed[id] = "unreadable measure '" + field + "' in '" + line + "'";
                good = false;
                break;
            }
            values.push_back(value);
        }
        if (good) result.values[id] = values;
    }

    for (int id : expected) {
        if (!seen.count(id)) {
            result.failed[id] = "no result line";
            result.values.erase(id);
        } else if (seen[id] > 1) {
            result.failed[id] = "more than one result line";
            result.values.erase(id);
        } else if (result.failed.count(id)) {
            result.values.erase(id);
        }
    }
    return result;
}

}  // namespace stackarc
