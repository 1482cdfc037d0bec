#include "liberty/tie_variants.h"

#include <algorithm>
#include <cstdint>
#include <cstdlib>
#include <iomanip>
#include <map>
#include <numeric>
#include <optional>
#include <regex>
#include <set>
#include <sstream>
#include <utility>

#include "logic/expression.h"
#include "logic/sum_of_products.h"
#include "timing/words.h"
#include "util/error.h"

namespace stackarc::liberty {

namespace {

constexpr int kMaxInputs = 6;

struct LogicCell {
    const LibertyGroup* cell = nullptr;
    const LibertyGroup* output = nullptr;
    std::vector<const LibertyGroup*> input_pins;
    std::vector<std::string> inputs;
    uint64_t truth = 0;  // row r: input k is (r >> k) & 1
    double area = 0;
};

// Functions compared up to a permutation of inputs, over the inputs they depend on
using FunctionKey = std::pair<int, uint64_t>;

bool bit(uint64_t mask, uint64_t row) { return (mask >> row) & 1; }

bool depends_on(uint64_t truth, int inputs, int input) {
    for (uint64_t row = 0; row < (uint64_t(1) << inputs); ++row)
        if (bit(truth, row) != bit(truth, row ^ (uint64_t(1) << input))) return true;
    return false;
}

FunctionKey function_key(uint64_t truth, int inputs) {
    std::vector<int> support;
    for (int k = 0; k < inputs; ++k)
        if (depends_on(truth, inputs, k)) support.push_back(k);
    int count = static_cast<int>(support.size());

    std::vector<int> order(count);
    std::iota(order.begin(), order.end(), 0);
    uint64_t least = ~uint64_t(0);
    do {
        uint64_t permuted = 0;
        for (uint64_t row = 0; row < (uint64_t(1) << count); ++row) {
            uint64_t original = 0;
            for (int k = 0; k < count; ++k)
                if ((row >> k) & 1) original |= uint64_t(1) << support[order[k]];
            if (bit(truth, original)) permuted |= uint64_t(1) << row;
        }
        least = std::min(least, permuted);
    } while (std::next_permutation(order.begin(), order.end()));
    return {count, least};
}

TimingSense sense_of(uint64_t truth, int inputs, int input) {
    bool positive = true, negative = true;
    uint64_t flip = uint64_t(1) << input;
    for (uint64_t row = 0; row < (uint64_t(1) << inputs); ++row) {
        if (row & flip) continue;
        bool low = bit(truth, row), high = bit(truth, row | flip);
        if (low && !high) positive = false;
        if (!low && high) negative = false;
    }
    if (positive) return TimingSense::positive_unate;
    if (negative) return TimingSense::negative_unate;
    return TimingSense::non_unate;
}

// Restricted growth strings: input k is in block labels[k], and blocks are numbered by first input
std::vector<std::vector<int>> partitions(int inputs) {
    std::vector<std::vector<int>> found;
    std::vector<int> labels(inputs, 0);
    auto grow = [&](auto&& self, int position, int blocks) -> void {
        if (position == inputs) {
            found.push_back(labels);
            return;
        }
        for (int label = 0; label <= blocks; ++label) {
            labels[position] = label;
            self(self, position + 1, std::max(blocks, label + 1));
        }
    };
    if (inputs > 0) grow(grow, 1, 1);
    return found;
}

void set_simple(LibertyGroup& group, const std::string& name, const std::string& value) {
    for (auto& [key, old] : group.simple) {
        if (key == name) {
            old = value;
            return;
        }
    }
    group.simple.emplace_back(name, value);
}

void erase_simple(LibertyGroup& group, const std::string& name) {
    auto& entries = group.simple;
    entries.erase(std::remove_if(entries.begin(), entries.end(), [&](const auto& entry) { return entry.first == name; }),
                  entries.end());
}

std::vector<std::string> words(const std::string& text) {
    std::istringstream in(text);
    std::vector<std::string> found;
    for (std::string word; in >> word;) found.push_back(word);
    return found;
}

bool verilog_name(const std::string& name) {
    static const std::regex pattern("[A-Za-z_][A-Za-z0-9_$]*");
    return std::regex_match(name, pattern);
}

// CELL READING
std::optional<LogicCell> logic_cell(const LibertyGroup& cell, const std::string& source) {
    const std::string& name = cell.args.empty() ? cell.type : cell.args[0];
    for (const char* sequential : {"ff", "latch", "statetable", "ff_bank", "latch_bank"})
        if (!cell.children(sequential).empty()) return std::nullopt;

    LogicCell logic;
    logic.cell = &cell;
    if (const std::string* area = cell.attribute("area")) logic.area = std::strtod(area->c_str(), nullptr);
    for (const LibertyGroup* pin : cell.children("pin")) {
        if (pin->args.size() != 1) throw InputError(source, pin->line, "pin of cell " + name + " needs one name");
        const std::string* direction = pin->attribute("direction");
        if (!direction) throw InputError(source, pin->line, "pin " + pin->args[0] + " of cell " + name + " has no direction");
        if (*direction == "input") {
            logic.input_pins.push_back(pin);
            logic.inputs.push_back(pin->args[0]);
        } else if (*direction == "output") {
            if (logic.output) return std::nullopt;
            logic.output = pin;
        } else if (*direction != "internal") {
            return std::nullopt;
        }
    }
    if (!logic.output || !cell.children("bus").empty() || !cell.children("bundle").empty()) return std::nullopt;
    const std::string* function = logic.output->attribute("function");
    if (!function || logic.output->attribute("three_state")) return std::nullopt;
    if (logic.inputs.empty() || logic.inputs.size() > size_t(kMaxInputs)) return std::nullopt;

    try {
        logic.truth = logic::truth_mask(logic::parse_expression(*function), logic.inputs);
    } catch (const logic::ExpressionError& error) {
        throw InputError(source, logic.output->line, "cell " + name + " pin " + logic.output->args[0] + ": " + error.what());
    }
    return logic;
}

// VARIANT CELL
LibertyGroup variant_cell(const LogicCell& logic, const TieVariant& variant, uint64_t truth, const std::string& source) {
    const LibertyGroup& real = *logic.cell;
    LibertyGroup cell;
    cell.type = real.type;
    cell.args = {variant.name};
    cell.simple = real.simple;
    cell.complex = real.complex;
    for (const LibertyGroup* pg_pin : real.children("pg_pin")) cell.groups.push_back(*pg_pin);

    // a tied pin drives every pin of its block, so its capacitances are the block's sums
    int count = static_cast<int>(variant.blocks.size());
    for (const auto& block : variant.blocks) {
        LibertyGroup joined;
        for (const LibertyGroup* pin : logic.input_pins)
            if (pin->args[0] == block[0]) joined = *pin;
        for (const char* name : {"capacitance", "rise_capacitance", "fall_capacitance"}) {
            if (!joined.attribute(name)) continue;
            double sum = 0;
            for (const auto& member : block)
                for (const LibertyGroup* pin : logic.input_pins)
                    if (pin->args[0] == member) {
                        const std::string* value = pin->attribute(name);
                        char* end = nullptr;
                        double capacitance = value ? std::strtod(value->c_str(), &end) : 0;
                        if (!value || end == value->c_str() || *end != '\0')
                            throw InputError(source, pin->line, "pin " + member + " has no numeric " + name);
                        sum += capacitance;
                    }
            std::ostringstream text;
            text << std::setprecision(10) << sum;
            set_simple(joined, name, text.str());
        }
        cell.groups.push_back(joined);
    }

    LibertyGroup output;
    output.type = logic.output->type;
    output.args = logic.output->args;
    output.simple = logic.output->simple;
    output.complex = logic.output->complex;
    output.line = logic.output->line;
    set_simple(output, "function", variant.function);

    // Each variant pin takes the unconditioned groups of its first pin whose sense still fits
    for (int k = 0; k < count; ++k) {
        const std::string& pin = variant.blocks[k][0];
        TimingSense sense = sense_of(truth, count, k);
        for (const LibertyGroup* timing : logic.output->children("timing")) {
            const std::string* related = timing->attribute("related_pin");
            if (!related || timing->attribute("when")) continue;
            auto related_pins = words(*related);
            if (std::find(related_pins.begin(), related_pins.end(), pin) == related_pins.end()) continue;
            const std::string* old_sense = timing->attribute("timing_sense");
            bool fits = sense == TimingSense::non_unate || !old_sense || *old_sense == name(sense) ||
                        *old_sense == name(TimingSense::non_unate);
            if (!fits) continue;
            LibertyGroup copy = *timing;
            set_simple(copy, "related_pin", pin);
            set_simple(copy, "timing_sense", name(sense));
            erase_simple(copy, "sdf_cond");
            output.groups.push_back(std::move(copy));
        }
    }
    cell.groups.push_back(std::move(output));
    return cell;
}

}  // namespace

TieVariants make_tie_variants(const LibertyGroup& root, const std::string& source) {
    auto libraries = root.children("library");
    if (libraries.size() != 1)
        throw InputError(source, 0, "expected one library group, found " + std::to_string(libraries.size()));
    const LibertyGroup& library = *libraries[0];

    std::vector<LogicCell> cells;
    std::set<std::string> names;
    for (const LibertyGroup* cell : library.children("cell")) {
        if (cell->args.size() != 1) throw InputError(source, cell->line, "cell needs one name");
        names.insert(cell->args[0]);
        if (auto logic = logic_cell(*cell, source)) cells.push_back(*logic);
    }

    std::set<FunctionKey> seen;
    for (const auto& logic : cells) seen.insert(function_key(logic.truth, static_cast<int>(logic.inputs.size())));

    std::stable_sort(cells.begin(), cells.end(), [](const LogicCell& a, const LogicCell& b) {
        if (a.area != b.area) return a.area < b.area;
        return a.cell->args[0] < b.cell->args[0];
    });

    TieVariants result;
    result.root = root;
    LibertyGroup* written = nullptr;
    for (auto& group : result.root.groups)
        if (group.type == "library") written = &group;

    for (const auto& logic : cells) {
        int inputs = static_cast<int>(logic.inputs.size());
        for (const auto& labels : partitions(inputs)) {
            int count = *std::max_element(labels.begin(), labels.end()) + 1;
            if (count < 2 || count >= inputs) continue;

            uint64_t truth = 0;
            for (uint64_t row = 0; row < (uint64_t(1) << count); ++row) {
                uint64_t original = 0;
                for (int k = 0; k < inputs; ++k)
                    if ((row >> labels[k]) & 1) original |= uint64_t(1) << k;
                if (bit(logic.truth, original)) truth |= uint64_t(1) << row;
            }
            bool every_block = true;
            for (int k = 0; k < count && every_block; ++k) every_block = depends_on(truth, count, k);
            if (!every_block || !seen.insert(function_key(truth, count)).second) continue;

            TieVariant variant;
            variant.cell = logic.cell->args[0];
            variant.output = logic.output->args[0];
            variant.inputs = logic.inputs;
            variant.blocks.resize(count);
            for (int k = 0; k < inputs; ++k) variant.blocks[labels[k]].push_back(logic.inputs[k]);
            std::vector<std::string> pins;
            for (const auto& block : variant.blocks) pins.push_back(block[0]);

            std::string base = variant.cell + "__tie";
            for (const auto& pin : pins) base += "_" + pin;
            variant.name = base;
            for (int suffix = 2; names.count(variant.name); ++suffix) variant.name = base + "__" + std::to_string(suffix);
            names.insert(variant.name);

            variant.function = logic::liberty_function(truth, 0, pins);
            written->groups.push_back(variant_cell(logic, variant, truth, source));
            result.variants.push_back(std::move(variant));
        }
    }
    return result;
}

std::string tie_techmap(const std::vector<TieVariant>& variants) {
    std::ostringstream out;
    out << "// Generated by stackarc tie-variants; do not edit.\n";
    for (const auto& variant : variants) {
        std::vector<std::string> ports;
        std::map<std::string, std::string> net_of;
        for (const auto& block : variant.blocks) {
            ports.push_back(block[0]);
            for (const auto& pin : block) net_of[pin] = block[0];
        }
        for (const auto& name : std::vector<std::string>{variant.name, variant.cell, variant.output})
            if (!verilog_name(name)) throw std::runtime_error("'" + name + "' is not a plain Verilog name");
        for (const auto& pin : variant.inputs)
            if (!verilog_name(pin)) throw std::runtime_error("'" + pin + "' is not a plain Verilog name");

        std::string port_list, connections;
        for (const auto& port : ports) port_list += (port_list.empty() ? "" : ", ") + port;
        for (const auto& pin : variant.inputs)
            connections += (connections.empty() ? "" : ", ") + ("." + pin + "(" + net_of[pin] + ")");
        connections += ", ." + variant.output + "(" + variant.output + ")";

        out << "\nmodule " << variant.name << " (" << port_list << ", " << variant.output << ");\n";
        out << "    input " << port_list << ";\n";
        out << "    output " << variant.output << ";\n";
        out << "    " << variant.cell << " _TECHMAP_REPLACE_ (" << connections << ");\n";
        out << "endmodule\n";
    }
    return out.str();
}

}  // namespace stackarc::liberty
