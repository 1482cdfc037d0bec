#include <iostream>
#include <vector>

#include "commands.h"
#include "liberty/nldm_cell.h"
#include "liberty/writer.h"
#include "util/error.h"
#include "util/files.h"
#include "util/inputs_hash.h"

namespace stackarc {

int run_liberty(const LibertyOptions& options) {
    liberty::LibraryHeader header = liberty::read_library_header(options.config, options.corner);
    if (!options.name.empty()) header.name = options.name + "_" + options.corner;
    if (!options.inputs_root.empty()) header.inputs_hash = flow_inputs_hash(options.inputs_root);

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

int run_inputs_hash(const InputsHashOptions& options) {
    std::cout << flow_inputs_hash(options.root) << "\n";
    return 0;
}

int run_check_inputs(const CheckInputsOptions& options) {
    std::string written = library_inputs_hash(options.lib);
    std::string current = flow_inputs_hash(options.root);
    if (written == current) {
        std::cout << options.lib << ": written from the flow inputs of " << options.root << " (" << current << ")\n";
        return 0;
    }
    std::cout << options.lib << ": stale, written from flow inputs " << written << " while " << options.root << " holds "
              << current << "; run make and commit the library it writes\n";
    return 1;
}

}  // namespace stackarc
