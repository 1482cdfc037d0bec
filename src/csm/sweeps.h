#pragma once

#include <map>
#include <string>
#include <vector>

#include "logic/cell_logic.h"
#include "nldm/config.h"
#include "spice/deck.h"

namespace stackarc::csm {

// A copy of the extracted subcircuit in which the FETs of every stage have rails of their own and
// every internal net is a port, so that a deck can force any net and read each stage's currents.
struct ProbeNetlist {
    std::string name;                         // subcircuit name
    std::string text;                         // .subckt ... .ends
    std::vector<std::string> ports;           // in the subcircuit's order
    std::map<std::string, std::string> node;  // cell net or stage rail port to the node name that decks use

    std::string stage_power(int stage) const;
    std::string stage_ground(int stage) const;
    std::string node_of(const std::string& net) const;  // throws for a net the cell does not have
    std::string instance_ports() const;                 // node names in port order
};

ProbeNetlist probe_netlist(const std::string& netlist_text, const std::string& file, const logic::CellLogic& cell);

struct SweepSetup {
    std::string cell;
    std::string model_file;
    std::string probe_file;  // the probe netlist, written where decks can include it
    ProbeNetlist probe;
    std::string template_dir;
    Corner corner;
};

// STAGE CURRENT
struct StageRequest {
    int stage = 0;
    std::string input;                   // switching gate net
    std::string output;                  // stage output net
    std::map<std::string, double> held;  // other nets at DC (V)
    int points = 91;                     // on each axis, from 0 to VDD
};

// Currents on the grid, [i][j] at (vin[i], vout[j]): the pull-down current from the output to
// ground and the pull-up current from the supply into the output, both in A
struct StageSweep {
    std::vector<double> vin, vout;
    std::vector<std::vector<double>> pulldown, pullup;
};

Deck stage_dc_deck(const SweepSetup& setup, const StageRequest& request, const std::string& name);
StageSweep read_stage_sweep(const std::vector<std::string>& lines, int points, double vdd, const std::string& source);

// ONE DEVICE IN PLACE
// Gate and top end swept from 0 to VDD, the bottom end (the end nearer the rail) stepped through
// `bottom_levels`; the current is read at the bottom end, so the devices of the same network that
// touch it must be held off.
struct DeviceRequest {
    int stage = 0;
    netlist::Polarity polarity = netlist::Polarity::nmos;
    std::string gate, top, bottom;       // nets; the bottom is the stage's rail when it names VPWR or VGND
    std::map<std::string, double> held;  // other nets at DC (V)
    std::vector<double> bottom_levels;   // V
    int points = 37;
};

struct DevicePoint {
    double vg = 0, vtop = 0, vbottom = 0;
    double current = 0;  // A, drain to source (NMOS) or source to drain (PMOS)
};

Deck device_dc_deck(const SweepSetup& setup, const DeviceRequest& request, const std::string& name);
std::vector<DevicePoint> read_device_sweep(const std::vector<std::string>& lines, const DeviceRequest& request,
                                           const std::string& source);

// LEAKAGE OF KEPT NETS
// The output and every kept net of a chain stage forced together from 0 to VDD, so that no device
// between two of them carries current; the gates in `held` hold each device from a kept net to a
// rail off. Each kept net's current is then its junctions' leakage and that of those off devices.
struct LeakRequest {
    int stage = 0;
    std::string output;
    std::vector<std::string> kept;
    std::map<std::string, double> held;  // gate nets at DC (V)
    int points = 19;
};

// current[k][p]: the current that kept net k draws at volts[p] (A)
struct LeakSweep {
    std::vector<double> volts;
    std::vector<std::vector<double>> current;
};

Deck stage_leak_deck(const SweepSetup& setup, const LeakRequest& request, const std::string& name);
LeakSweep read_leak_sweep(const std::vector<std::string>& lines, int points, double vdd, size_t kept,
                          const std::string& source);

// SMALL-SIGNAL CAPACITANCE
// The input and the output are forced at each grid point. Inner nets named in `kept` float at DC
// and are driven at AC through a large capacitor, so that their rows and columns of the matrix are
// measured at the DC levels the netlist gives them; other inner nets float at DC and at AC.
// With `kept_on_axis`, every kept net is forced together on the grid's second axis in place of the
// output, which is then held at `output_level`. The rows of the kept nets come from such a grid,
// because the DC levels that free kept nets take on the input and output grid can lie far from
// where the edge finds them.
// Nets in `gates` gate the stage beside its input and switch in the edge. Each is excited as a node
// of its own: a held one through its source at the held level, any other through 1 mF from where the
// cell puts it at DC. Left free, such a net followed the stage input at AC through the stage that
// drives it, and that stage's gain showed in every entry of the input's column.
struct AcRequest {
    int stage = 0;
    std::string input, output;
    std::vector<std::string> kept;       // inner nets of a chain stage, in the order of the grid's nodes
    std::vector<std::string> gates;      // switching gates beside the input, after the kept nets
    bool kept_on_axis = false;
    double output_level = 0;             // V, the output's level when the kept nets take the axis
    std::string next_output;             // output of the next stage of the chain, held at AC ground, or empty
    std::map<std::string, double> held;  // other nets at DC (V)
    int points = 19;
    double frequency = 1e8;              // Hz
};

// Short-circuit capacitance matrix on the grid. nodes are the input, the output, the kept nets, then the gates;
// values[a][b][i][j] at (vin[i], vout[j]) (vout standing for the kept nets' voltage where they take the axis) is the current into node a per volt a second at node b (F),
// with every other node of the list held at AC ground.
struct CapacitanceGrid {
    std::vector<double> vin, vout;
    std::vector<std::string> nodes;
    std::vector<std::vector<std::vector<std::vector<double>>>> values;

    // values[a][b] over the grid; throws RunError for a node outside the list
    std::vector<std::vector<double>> entry(const std::string& node, const std::string& from) const;
};

Deck stage_ac_deck(const SweepSetup& setup, const AcRequest& request, const std::string& name);
// `nodes` as in the request: input, output, kept nets, gates
CapacitanceGrid read_capacitance_grid(const std::vector<std::string>& lines, int points, double vdd,
                                      const std::vector<std::string>& nodes, const std::string& source);

}  // namespace stackarc::csm
