#pragma once

#include <map>
#include <string>
#include <vector>

#include "logic/cell_logic.h"
#include "timing/words.h"

namespace stackarc::csm {

// Inner nets of a stage (neither rail nor stage output) that stay joined to `output` through devices
// which conduct both before and after the edge, in either network. A stage with none takes the
// single source; any other takes the chain, because its inner nets charge through those devices.
std::vector<std::string> joined_inner_nets(const logic::CellLogic& cell, const logic::Stage& stage, const std::string& output,
                                           const std::map<std::string, logic::Level>& before,
                                           const std::map<std::string, logic::Level>& after);

// Inner nets that gate a device of the stage but are neither its input, a cell input (`pins`) nor a
// node of the model (`nodes`), each at the rail it holds through the edge (V). The model ties such a
// gate to that rail, so its capacitance grids hold it there. A gate that floats or changes is left out.
std::map<std::string, double> held_gates(const logic::CellLogic& cell, const logic::Stage& stage, const std::string& input,
                                         const std::vector<std::string>& nodes, const std::map<std::string, double>& pins,
                                         const std::map<std::string, logic::Level>& before,
                                         const std::map<std::string, logic::Level>& after, double vdd);

// Whether a stage output is the pin of a disable edge, which the release runs hold at VDD/2
bool output_held(TimingType timing_type, const std::string& output, const std::string& pin);

// Whether an entry of a chain stage's capacitance matrix is taken from the grid over its kept nets,
// indexed by the kept net: a kept net's row, a switching gate's coupling to a kept net and, where the
// output is held (`held`), the output's coupling to a kept net
bool from_kept_grid(const std::string& node, const std::string& from, const std::vector<std::string>& kept,
                    const std::vector<std::string>& gates, const std::string& output, bool held);

}  // namespace stackarc::csm
