#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "timing/words.h"

namespace stackarc::liberty {

// A scalar table has no indices and one value.
struct NldmTable {
    std::vector<double> index_1;  // input transition (ns)
    std::vector<double> index_2;  // total output load (pF)
    std::vector<std::vector<double>> values;
    bool scalar() const { return index_1.empty(); }
};

struct NldmTiming {
    std::string related_pin;
    std::string pin;
    TimingType timing_type = TimingType::combinational;
    TimingSense timing_sense = TimingSense::positive_unate;
    std::optional<std::string> when;
    std::optional<std::string> sdf_cond;
    std::map<std::string, NldmTable> tables;  // cell_rise, rise_transition, cell_fall, fall_transition
};

struct NldmPin {
    std::string name;
    std::string direction;
    std::optional<double> capacitance;
    std::optional<double> rise_capacitance;
    std::optional<double> fall_capacitance;
    std::optional<std::string> function;
    std::optional<std::string> three_state;
    std::optional<double> max_capacitance;
    std::vector<NldmTiming> timing;
};

struct NldmCell {
    std::string name;
    std::string corner;
    double area = 0;
    std::vector<NldmPin> pins;  // sorted by name
};

extern const std::vector<std::string> kTableNames;

// Throws InputError for a missing key, a wrong type, a non-monotonic index or a table
// whose values do not match its indices. Failures are read past and not kept.
NldmCell read_nldm_text(const std::string& text, const std::string& source);
NldmCell read_nldm_file(const std::string& path);

}  // namespace stackarc::liberty
