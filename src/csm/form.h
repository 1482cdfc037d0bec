#pragma once

#include <map>
#include <string>
#include <vector>

#include "logic/cell_logic.h"

namespace stackarc::csm {

// Inner nets of a stage (neither rail nor stage output) that stay joined to `output` through devices
// which conduct both before and after the edge, in either network. A stage with none takes the
// single source; any other takes the chain, because its inner nets charge through those devices.
std::vector<std::string> joined_inner_nets(const logic::CellLogic& cell, const logic::Stage& stage, const std::string& output,
                                           const std::map<std::string, logic::Level>& before,
                                           const std::map<std::string, logic::Level>& after);

}  // namespace stackarc::csm
