#pragma once

#include <string>

#include "liberty/reader.h"

namespace stackarc::liberty {

// Writes the children of an unnamed root, as read_liberty_text returns it. The reader drops
// quotes, so a value is written bare only when it is a number (or true or false), and the
// arguments of index and values attributes are always quoted.
std::string write_groups(const LibertyGroup& root);

}  // namespace stackarc::liberty
