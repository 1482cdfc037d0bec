#include "timing/words.h"

#include <stdexcept>

namespace stackarc {

namespace {

template <typename Enum>
const std::string& name_in(const std::vector<std::string>& names, Enum value) {
    return names.at(static_cast<size_t>(value));
}

template <typename Enum>
std::optional<Enum> find_in(const std::vector<std::string>& names, std::string_view word) {
    for (size_t k = 0; k < names.size(); ++k)
        if (names[k] == word) return static_cast<Enum>(k);
    return std::nullopt;
}

template <typename Enum>
Enum value_in(const std::vector<std::string>& names, std::string_view word, const std::string& what) {
    if (auto value = find_in<Enum>(names, word)) return *value;
    std::string allowed;
    for (size_t k = 0; k < names.size(); ++k)
        allowed += (k == 0 ? "" : k + 1 == names.size() ? " or " : ", ") + names[k];
    throw std::invalid_argument(what + " '" + std::string(word) + "' is not " + allowed);
}

const std::vector<std::string> kTimingTypes = {"combinational", "three_state_disable", "three_state_enable"};
const std::vector<std::string> kTimingSenses = {"negative_unate", "non_unate", "positive_unate"};
const std::vector<std::string> kRiseFall = {"fall", "rise"};
const std::vector<std::string> kModelForms = {"chain", "single"};
const std::vector<std::string> kNetworks = {"pulldown", "pullup"};

}  // namespace

const std::string& name(TimingType type) { return name_in(kTimingTypes, type); }
const std::string& name(TimingSense sense) { return name_in(kTimingSenses, sense); }
const std::string& name(RiseFall edge) { return name_in(kRiseFall, edge); }
const std::string& name(ModelForm form) { return name_in(kModelForms, form); }
const std::string& name(Network network) { return name_in(kNetworks, network); }

std::optional<TimingType> find_timing_type(std::string_view word) { return find_in<TimingType>(kTimingTypes, word); }
std::optional<TimingSense> find_timing_sense(std::string_view word) { return find_in<TimingSense>(kTimingSenses, word); }
std::optional<RiseFall> find_rise_fall(std::string_view word) { return find_in<RiseFall>(kRiseFall, word); }
std::optional<ModelForm> find_model_form(std::string_view word) { return find_in<ModelForm>(kModelForms, word); }
std::optional<Network> find_network(std::string_view word) { return find_in<Network>(kNetworks, word); }

TimingType timing_type_of(std::string_view word, const std::string& what) {
    return value_in<TimingType>(kTimingTypes, word, what);
}
TimingSense timing_sense_of(std::string_view word, const std::string& what) {
    return value_in<TimingSense>(kTimingSenses, word, what);
}
RiseFall rise_fall_of(std::string_view word, const std::string& what) { return value_in<RiseFall>(kRiseFall, word, what); }
ModelForm model_form_of(std::string_view word, const std::string& what) {
    return value_in<ModelForm>(kModelForms, word, what);
}
Network network_of(std::string_view word, const std::string& what) { return value_in<Network>(kNetworks, word, what); }

const std::vector<std::string>& timing_type_names() { return kTimingTypes; }
const std::vector<std::string>& timing_sense_names() { return kTimingSenses; }

}  // namespace stackarc
