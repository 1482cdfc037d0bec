#pragma once

#include <optional>
#include <string>
#include <string_view>
#include <vector>

namespace stackarc {

// Liberty's words and the model file's, each with one spelling. The values of an enum are declared
// in the alphabetical order of their spelling, so that maps and sorts keyed by them keep the order
// in which the library and the reports were written while they were strings.

enum class TimingType { combinational, three_state_disable, three_state_enable };
enum class TimingSense { negative_unate, non_unate, positive_unate };
enum class RiseFall { fall, rise };
enum class ModelForm { chain, single };   // of a stage: chain when inner nets are kept
enum class Network { pulldown, pullup };  // the path that turns on

const std::string& name(TimingType type);
const std::string& name(TimingSense sense);
const std::string& name(RiseFall edge);
const std::string& name(ModelForm form);
const std::string& name(Network network);

std::optional<TimingType> find_timing_type(std::string_view word);
std::optional<TimingSense> find_timing_sense(std::string_view word);
std::optional<RiseFall> find_rise_fall(std::string_view word);
std::optional<ModelForm> find_model_form(std::string_view word);
std::optional<Network> find_network(std::string_view word);

// The same, throwing std::invalid_argument that names `what`, the word and the words allowed
TimingType timing_type_of(std::string_view word, const std::string& what);
TimingSense timing_sense_of(std::string_view word, const std::string& what);
RiseFall rise_fall_of(std::string_view word, const std::string& what);
ModelForm model_form_of(std::string_view word, const std::string& what);
Network network_of(std::string_view word, const std::string& what);

// Every spelling of an enum in declaration order, for messages
const std::vector<std::string>& timing_type_names();
const std::vector<std::string>& timing_sense_names();

constexpr RiseFall opposite(RiseFall edge) { return edge == RiseFall::rise ? RiseFall::fall : RiseFall::rise; }
constexpr RiseFall rise_fall(bool rises) { return rises ? RiseFall::rise : RiseFall::fall; }

}  // namespace stackarc
