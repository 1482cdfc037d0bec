#pragma once

#include <map>
#include <string>
#include <vector>

namespace stackarc {

// Replaces every {{NAME}} field; a field without a value, or a value never used, is an error
std::string fill_template(const std::string& text, const std::map<std::string, std::string>& fields,
                          const std::string& template_name);

std::string read_template(const std::string& template_dir, const std::string& name);

struct Deck {
    std::string name;                   // unique within one run of the pool
    std::string text;                   // deck with the include paths in place
    std::vector<std::string> includes;  // files the deck includes, for the cache key
};

std::string spice_number(double value);

// Fields of the 50% delay and 20 to 80% transition measures of one edge: OUTPUT, INPUT_EDGE,
// OUTPUT_EDGE, V_HALF, V_FROM and V_TO
std::map<std::string, std::string> edge_measure_fields(const std::string& output, bool input_rises, bool output_rises,
                                                       double vdd);

}  // namespace stackarc
