#include <iostream>
#include <vector>

#include "commands.h"
#include "liberty/nldm_cell.h"
#include "liberty/writer.h"
#include "util/error.h"
#include "util/files.h"

namespace stackarc {

int run_liberty(const LibertyOptions& options) {
    liberty::LibraryHeader header = liberty::read_library_header(options.config, options.corner);

    // Every input is read before anything is written, so a bad file leaves the old library alone.
    std::vector<liberty::NldmCell> cells;
    for (const auto& path : options.inputs) {
        liberty::NldmCell cell = liberty::read_nldm_file(path);
        if (cell.corner != options.corner)
            throw InputError(path, 0, "corner '" + cell.corner + "' is not '" + options.corner + "'");
        cells.push_back(std::move(cell));
    }

    size_t count = cells.size();
    bool changed = write_if_changed(options.out, liberty::write_library(header, std::move(cells)));
    std::cout << options.out << ": " << count << " cells" << (changed ? "" : ", unchanged") << "\n";
    return 0;
}

}  // namespace stackarc
