#include <stdexcept>

#include "commands.h"

namespace stackarc {

int run_liberty(const LibertyOptions&) { throw std::runtime_error("run_liberty is not built yet"); }

}  // namespace stackarc
