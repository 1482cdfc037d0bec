#pragma once

#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "csm/law.h"
#include "logic/cell_logic.h"
#include "netlist/spice_reader.h"
#include "spice/deck.h"
#include "spice/measure.h"
#include "spice/runner.h"
#include "test_folder.h"

namespace stackarc::csm {

inline const Bias kBias{1.8, 25};
inline const std::string kSource = STACKARC_SOURCE_DIR;

inline std::string cell_path(const std::string& cell) {
    return kSource + "/tests/cases/netlists/sky130_fd_sc_hd__" + cell + ".spice";
}

inline logic::CellLogic sample_cell(const std::string& cell) {
    return logic::analyse_cell(netlist::read_subcircuit(cell_path(cell), "sky130_fd_sc_hd__" + cell));
}

using test::process_folder;
using test::test_folder;

// Runs one deck and returns the numbers of its "@point 0 ..." line
inline std::vector<double> run_point(Runner& runner, const std::string& name, const std::string& text, size_t count) {
    auto results = runner.run({Deck{name, text, {}}}, name);
    EXPECT_TRUE(results[0].ran) << results[0].message;
    PointValues values = read_points(results[0].lines, {0}, count);
    if (!values.values.count(0)) {
        ADD_FAILURE() << name << ": " << (values.failed.count(0) ? values.failed[0] : "no values");
        return std::vector<double>(count, NAN);
    }
    return values.values[0];
}

}  // namespace stackarc::csm
