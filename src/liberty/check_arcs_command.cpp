#include <iostream>

#include "commands.h"
#include "liberty/arc_check.h"

namespace stackarc {

int run_check_arcs(const CheckArcsOptions& options) { return liberty::check_arcs(options, std::cout); }

}  // namespace stackarc
