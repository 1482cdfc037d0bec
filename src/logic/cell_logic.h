#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "netlist/spice_reader.h"

namespace stackarc::logic {

enum class Level : char { zero = '0', one = '1', floating = 'Z' };

// Parallel fingers with the same gate and channel nets
struct DeviceGroup {
    netlist::Polarity polarity = netlist::Polarity::nmos;
    std::string gate;
    std::string first, second;  // channel ends, in no particular direction
    int devices = 0;            // fingers times multipliers
    double width = 0;           // total, um
    double length = 0;          // um
    std::vector<std::string> names;
};

// Series device groups from a stage output to its rail
struct ConductionPath {
    std::vector<int> groups;
};

struct Stage {
    int id = 0;
    std::vector<std::string> inputs;   // gate nets, rails left out
    std::vector<std::string> outputs;  // nets that reach another stage's gate or a port
    std::vector<std::string> nets;     // every signal net on a channel
    std::vector<int> groups;
    int nmos = 0, pmos = 0;            // device groups
    std::map<std::string, std::vector<ConductionPath>> pullup, pulldown;
};

struct OutputPin {
    std::string pin;
    std::string function;
    std::string three_state;  // empty when the pin never floats
    std::string truth_table;  // '0', '1' or 'Z' per input row
};

struct CellLogic {
    std::string cell;
    std::string file;
    int line = 0;  // of the .subckt card
    std::vector<std::string> ports;
    std::string power = "VPWR", ground = "VGND", nwell = "VPB", pwell = "VNB";
    std::vector<std::string> inputs;  // port order
    std::vector<OutputPin> outputs;   // port order
    std::vector<DeviceGroup> groups;
    std::vector<Stage> stages;        // from inputs to outputs
    std::map<std::string, int> driver;  // stage output net to stage id

    // Levels of the rails, the inputs and every stage output for one row (input k is (row >> k) & 1).
    // Throws InputError for a conflict or for a floating net that drives a gate.
    std::map<std::string, Level> simulate(uint64_t row) const;

    bool conducts(const ConductionPath& path, const std::map<std::string, Level>& levels) const;
    bool is_rail(const std::string& net) const;
    std::string describe(uint64_t row) const;  // "A=1 B=0"
};

// Throws InputError naming the netlist for a loop between stages, a conflict, a floating gate or too many inputs
CellLogic analyse_cell(const netlist::Subcircuit& subcircuit);

}  // namespace stackarc::logic
