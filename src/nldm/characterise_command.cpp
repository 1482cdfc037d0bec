#include <stdexcept>

#include "commands.h"

namespace stackarc {

int run_characterise(const CharacteriseOptions&) { throw std::runtime_error("run_characterise is not built yet"); }

}  // namespace stackarc
