#pragma once

#include <map>
#include <string>
#include <vector>

namespace stackarc {

struct Corner {
    std::string name;
    std::string process;
    double vdd = 0;
    double temp = 0;
    std::string kit_liberty;  // file name under the kit's liberty folder
};

struct CellSetup {
    std::string cell;
    std::string netlist;
    std::vector<std::string> ports;
    std::string power, ground, nwell, pwell;
    std::string model_file;
    std::string template_dir;
    Corner corner;
    std::map<std::string, double> own_capacitance_pf;  // of three-state outputs, taken off the load index
};

// Port nets of the cell instance, with the wells tied to their rails
std::string port_list(const CellSetup& setup);

// DC sources that hold the side inputs at the state's levels
std::string side_sources(const CellSetup& setup, const std::map<std::string, int>& side);

// Largest time step: an eighth of the expected output transition, within 1 to 10 ps
double max_step_s(double transition_ns);

}  // namespace stackarc
