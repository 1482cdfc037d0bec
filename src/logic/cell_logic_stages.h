#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "logic/cell_logic.h"

namespace stackarc::logic {

// Shared state of the steps of analyse_cell
struct CellAnalysis {
    CellLogic cell;
    std::vector<Stage> stages;                        // channel-connected, in no order yet
    std::map<std::string, int> stage_of_net;          // index into stages
    std::map<std::string, std::set<int>> gate_users;  // gate net to the stages whose groups it drives
    std::vector<std::string> output_ports;            // port order
};

// STEPS, IN THE ORDER OF analyse_cell
// Every step that finds a fault throws InputError at the .subckt card.
CellAnalysis start_analysis(const netlist::Subcircuit& subcircuit);  // names and rails
std::vector<DeviceGroup> merge_parallel(const netlist::Subcircuit& subcircuit);
void find_stages(CellAnalysis& analysis);      // channel-connected components and their groups
void find_pins(CellAnalysis& analysis);        // cell inputs and output ports
void connect_stages(CellAnalysis& analysis);   // gate inputs and output nets of each stage
void order_stages(CellAnalysis& analysis);     // moves stages into cell.stages, from inputs to outputs
void find_conduction_paths(CellLogic& cell);
void find_functions(CellLogic& cell, const std::vector<std::string>& output_ports);

}  // namespace stackarc::logic
