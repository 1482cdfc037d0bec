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
};

// Library name and operating conditions of one corner of config/sky130hd.toml
LibraryHeader read_library_header(const std::string& config_path, const std::string& corner);

// Cells are written sorted by name; a repeated cell name is an error.
std::string write_library(const LibraryHeader& header, std::vector<NldmCell> cells);

std::string format_number(double value);

}  // namespace stackarc::liberty
