#include "arcs/arc_finder.h"
#include "commands.h"
#include "logic/cell_logic.h"
#include "netlist/spice_reader.h"
#include "util/files.h"

#include <iostream>

namespace stackarc {

int run_recognise(const RecogniseOptions& options) {
    auto subcircuit = netlist::read_subcircuit(options.netlist, options.cell);
    auto cell = logic::analyse_cell(subcircuit);
    auto arcs = arcs::find_arcs(cell);
    std::string text = arcs::arcs_json(cell, arcs, options.netlist).dump(1) + "\n";

    bool written = write_if_changed(options.out, text);
    std::cout << options.cell << ": " << cell.stages.size() << " stages, " << arcs.size() << " arcs"
              << (written ? ", written to " : ", unchanged in ") << options.out << "\n";
    return 0;
}

}  // namespace stackarc
