#pragma once

#include <string>
#include <vector>

#include "liberty/nldm_cell.h"

namespace stackarc::liberty {

struct LibraryHeader {
    std::string name;    // stackarc_tt
    std::string corner;  // operating_conditions name
    double voltage = 0;
    double temperature = 0;
    std::string inputs_hash;  // of the flow inputs, written as a header comment when given
    double max_transition_ns = 0;  // the grid's maximum output transition, also every input's limit
};

// Library name, operating conditions of one corner and the grid's maximum transition of
// config/sky130hd.toml
LibraryHeader read_library_header(const std::string& config_path, const std::string& corner);

// Cells are written sorted by name; a repeated cell name or a maximum transition that is not
// positive is an error.
std::string write_library(const LibraryHeader& header, std::vector<NldmCell> cells);

std::string format_number(double value);

}  // namespace stackarc::liberty
