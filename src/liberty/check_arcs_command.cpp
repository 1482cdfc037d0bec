#include <stdexcept>

#include "commands.h"

namespace stackarc {

int run_check_arcs(const CheckArcsOptions&) { throw std::runtime_error("run_check_arcs is not built yet"); }

}  // namespace stackarc
