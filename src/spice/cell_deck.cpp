#include "spice/cell_deck.h"

#include <algorithm>
#include <sstream>

#include "spice/deck.h"

namespace stackarc {

// DECK PARTS
std::string side_sources(const CellSetup& setup, const std::map<std::string, int>& side) {
    std::ostringstream out;
    for (const auto& entry : side)
        out << "V_" << entry.first << " " << entry.first << " 0 " << (entry.second ? spice_number(setup.corner.vdd) : "0")
            << "\n";
    return out.str();
}

std::string port_list(const CellSetup& setup) {
    std::string ports;
    for (const auto& port : setup.ports) {
        std::string net = port;
        if (port == setup.power || port == setup.nwell) net = "vpwr";
        if (port == setup.ground || port == setup.pwell) net = "vgnd";
        ports += (ports.empty() ? "" : " ") + net;
    }
    return ports;
}

// The ramp's corners are breakpoints of the PWL source, so a fast input needs no small step of
// its own. At six entries of buf_8 and nand4_2 this stayed within 0.18 ps of delay and 0.33 ps of
// transition of a run with a 0.1 ps step.
double max_step_s(double transition_ns) {
    return std::clamp(std::max(transition_ns, 0.0) * 1e-9 / 8.0, 1e-12, 10e-12);
}

}  // namespace stackarc
