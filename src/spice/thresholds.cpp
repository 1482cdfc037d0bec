#include "spice/thresholds.h"

#include "spice/deck.h"

namespace stackarc {

// The start is written in ps as the templates always had it, so every deck keeps its text
std::map<std::string, std::string> input_ramp_fields() {
    return {{"RAMP_START", spice_number(kRampStartPs) + "p"}, {"SLEW_TO_RAMP", spice_number(kSlewToRamp)}};
}

}  // namespace stackarc
