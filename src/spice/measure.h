#pragma once

#include <map>
#include <string>
#include <vector>

namespace stackarc {

// Values echoed by a deck as "@point ID V1 V2 ..." lines
struct PointValues {
    std::map<int, std::vector<double>> values;  // points whose every measure gave a number
    std::map<int, std::string> failed;          // points with a missing or failed measure, and why
};

// Every expected point id must appear once with exactly `count` numbers; anything else is a failure
// of that point. A measure that ngspice could not make leaves its field empty, which is caught here.
PointValues read_points(const std::vector<std::string>& tagged_lines, const std::vector<int>& expected, size_t count);

std::vector<std::string> tagged_lines(const std::string& log);

}  // namespace stackarc
