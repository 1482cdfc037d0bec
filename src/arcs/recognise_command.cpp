#include <stdexcept>

#include "commands.h"

namespace stackarc {

int run_recognise(const RecogniseOptions&) { throw std::runtime_error("run_recognise is not built yet"); }

}  // namespace stackarc
