#pragma once

#include <ostream>

#include "commands.h"

namespace stackarc::csm {

// Prints one line per finding and a summary. Returns 0 when nothing is found and 1 otherwise;
// a missing or unreadable input throws.
int check_csm(const CheckCsmOptions& options, std::ostream& report);

}  // namespace stackarc::csm
