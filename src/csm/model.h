#pragma once

#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "csm/capacitance.h"
#include "csm/fit.h"
#include "csm/law.h"
#include "timing/words.h"

namespace stackarc::csm {

struct FittedLaw {
    Law law;
    FitQuality quality;
    int evaluations = 0;
    bool at_limit = false;
    std::vector<std::string> at_bound;  // free parameters that ended on an end of their range
};

// One device group of a chain stage, with its own law. The gate is the stage input or a net that
// holds its level through the edge.
struct ChainDevice {
    Channel channel = Channel::n;
    std::string gate, top, bottom;  // cell nets; the bottom is the end nearer the rail of its network
    int gate_level = -1;            // -1 for the stage input, else the held level, 0 or 1
    FittedLaw law;                  // the device law of the group, fitted in place
};

// One entry of a stage's capacitance matrix: the current into `node` per volt a second at `from` (F),
// over the voltages of the nets `x` and `y`: the stage's input and output, or for a kept net's row
// the input and that net
struct CapacitanceEntry {
    std::string node, from;  // cell nets
    VoltageTable table;
    std::string x, y;        // cell nets of the table's axes
};

// One stage of an arc's chain, between its input node and its output node
struct StageModel {
    int stage = 0;
    std::string input, output;             // cell nets
    ModelForm form = ModelForm::single;
    Network network = Network::pulldown;   // the path that turns on
    int depth = 0, position = 0;
    std::vector<std::string> joined_inner_nets;
    FittedLaw pulldown, pullup;            // single source: network currents seen from the input
    std::vector<std::string> kept;         // chain: the inner nets that the model keeps as nodes
    std::vector<ChainDevice> devices;      // chain: every device group of the stage
    // chain: the current that each kept net draws beside its devices' laws, mostly junction leakage,
    // leak[k][p] at leak_volts[p] (A); it sets where the inner nets rest
    std::vector<double> leak_volts;
    std::vector<std::vector<double>> leak;
    std::vector<CapacitanceEntry> capacitance;  // the input, the output and the kept nets
};

struct ArcModel {
    std::string name;                      // subcircuit name in csm.sp
    std::string key;                       // pending key, csm:CELL/RELATED->PIN/WHEN/INPUT_EDGE
    std::string related_pin, pin;
    TimingType timing_type = TimingType::combinational;
    int state = 0;
    std::map<std::string, int> side;
    std::string when;                      // empty when the arc has no condition
    RiseFall input_edge = RiseFall::rise, output_edge = RiseFall::rise;
    std::string power, ground;             // the cell's rail nets
    std::string model_class;               // form and position, such as single/1
    std::string status;                    // fitted or not_built
    std::string reason;
    std::vector<StageModel> stages;
};

std::string model_name(const std::string& cell, const std::string& related_pin, const std::string& pin, int state,
                       RiseFall input_edge);
std::string model_key(const std::string& cell, const std::string& related_pin, const std::string& pin, const std::string& when,
                      RiseFall input_edge);

// Form and position of a model: chain when any stage takes the chain, and 2+ when the switching input
// of any stage sits away from its output
std::string model_class(const std::vector<StageModel>& stages);

nlohmann::json law_json(const Law& law);
Law law_of_json(const nlohmann::json& value, const std::string& where);
nlohmann::json fitted_json(const FittedLaw& fitted);
nlohmann::json model_json(const ArcModel& model);
// A model as model_json writes it, with the cell's rail nets from the top of csm.json; throws
// InputError naming `where` for a missing field or a word that is not Liberty's
ArcModel model_of_json(const nlohmann::json& value, const std::string& power, const std::string& ground,
                       const std::string& where);

// Whether a net is a node of the model as stage k sees it: its input, the arc's input or the output
// of an earlier stage, so that a gate on it may switch
bool is_model_node(const ArcModel& model, size_t stage, const std::string& net);

// Subcircuit node of a stage's kept net, by the stage's place in the chain and the net's in `kept`
std::string chain_node(size_t stage, size_t kept);

// The subcircuit of one fitted model: in, out, vpwr and vgnd ports; a single-source stage has one
// pull-down and one pull-up current source, a chain stage one source a device group and a node for
// each kept net; the nodes' capacitance matrix is built from copies of the nodes
std::string model_subcircuit(const ArcModel& model, const Bias& bias);

}  // namespace stackarc::csm
