#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace stackarc::logic {

// Product term: input k appears when bit k of care is set, true when bit k of value is set
struct Cube {
    uint32_t care = 0;
    uint32_t value = 0;
    bool covers(uint64_t row) const { return (row & care) == value; }
    int literals() const;
};

// Fewest cubes, then fewest literals, covering every row of on and no row outside on | dont_care
std::vector<Cube> minimal_cover(uint64_t on, uint64_t dont_care, int inputs);

// Factored sum of products in Liberty syntax ("(!A1&!A2&!A3) | !B1 | !C1"), "0" or "1" for a constant
std::string liberty_function(uint64_t on, uint64_t dont_care, const std::vector<std::string>& inputs);

}  // namespace stackarc::logic
