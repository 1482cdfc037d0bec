#include "liberty/writer.h"

#include <algorithm>
#include <cstdio>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>
#include <utility>

#include <toml++/toml.hpp>

#include "spice/thresholds.h"
#include "util/error.h"
#include "util/inputs_hash.h"

namespace stackarc::liberty {

namespace {

std::string quoted(const std::string& text) { return "\"" + text + "\""; }

std::string number_list(const std::vector<double>& values) {
    std::string result;
    for (size_t i = 0; i < values.size(); ++i) result += (i ? ", " : "") + format_number(values[i]);
    return quoted(result);
}

std::string template_name(const NldmTable& table) {
    if (table.scalar()) return "scalar";
    return "delay_" + std::to_string(table.index_1.size()) + "x" + std::to_string(table.index_2.size());
}

class Writer {
public:
    explicit Writer(double max_transition_ns) : max_transition_ns_(max_transition_ns) {}

    void line(int depth, const std::string& text) { out_ << std::string(4 * depth, ' ') << text << "\n"; }

    void simple(int depth, const std::string& name, const std::string& value) {
        line(depth, name + " : " + value + ";");
    }

    void table(int depth, const std::string& name, const NldmTable& table) {
        line(depth, name + " (" + quoted(template_name(table)) + ") {");
        if (table.scalar()) {
            line(depth + 1, "values (" + number_list(table.values.front()) + ");");
        } else {
            line(depth + 1, "index_1 (" + number_list(table.index_1) + ");");
            line(depth + 1, "index_2 (" + number_list(table.index_2) + ");");
            for (size_t i = 0; i < table.values.size(); ++i) {
                std::string head = i == 0 ? "values (" : "        ";
                std::string tail = i + 1 == table.values.size() ? ");" : ", \\";
                line(depth + 1, head + number_list(table.values[i]) + tail);
            }
        }
        line(depth, "}");
    }

    void timing(int depth, const NldmTiming& timing) {
        line(depth, "timing () {");
        simple(depth + 1, "related_pin", quoted(timing.related_pin));
        simple(depth + 1, "timing_sense", quoted(name(timing.timing_sense)));
        simple(depth + 1, "timing_type", quoted(name(timing.timing_type)));
        if (timing.when) simple(depth + 1, "when", quoted(*timing.when));
        if (timing.sdf_cond) simple(depth + 1, "sdf_cond", quoted(*timing.sdf_cond));
        for (const auto& name : kTableNames) {
            auto found = timing.tables.find(name);
            if (found != timing.tables.end()) table(depth + 1, name, found->second);
        }
        line(depth, "}");
    }

    void pin(int depth, const NldmPin& pin) {
        line(depth, "pin (" + quoted(pin.name) + ") {");
        simple(depth + 1, "direction", quoted(pin.direction));
        simple(depth + 1, "related_power_pin", quoted("VPWR"));
        simple(depth + 1, "related_ground_pin", quoted("VGND"));
        if (pin.capacitance) simple(depth + 1, "capacitance", format_number(*pin.capacitance));
        if (pin.rise_capacitance) simple(depth + 1, "rise_capacitance", format_number(*pin.rise_capacitance));
        if (pin.fall_capacitance) simple(depth + 1, "fall_capacitance", format_number(*pin.fall_capacitance));
        if (pin.direction == "input") simple(depth + 1, "max_transition", format_number(max_transition_ns_));
        if (pin.function) simple(depth + 1, "function", quoted(*pin.function));
        if (pin.three_state) simple(depth + 1, "three_state", quoted(*pin.three_state));
        if (pin.max_capacitance) simple(depth + 1, "max_capacitance", format_number(*pin.max_capacitance));

        auto groups = pin.timing;
        std::stable_sort(groups.begin(), groups.end(), [](const NldmTiming& a, const NldmTiming& b) {
            return std::make_tuple(a.related_pin, a.timing_type, a.when.has_value(), a.when.value_or(""), a.timing_sense) <
                   std::make_tuple(b.related_pin, b.timing_type, b.when.has_value(), b.when.value_or(""), b.timing_sense);
        });
        for (const auto& group : groups) timing(depth + 1, group);
        line(depth, "}");
    }

    void pg_pin(int depth, const std::string& name, const std::string& type, const std::string& bias) {
        line(depth, "pg_pin (" + quoted(name) + ") {");
        simple(depth + 1, "pg_type", quoted(type));
        simple(depth + 1, "voltage_name", quoted(name));
        if (bias.empty())
            simple(depth + 1, "physical_connection", quoted("device_layer"));
        else
            simple(depth + 1, "related_bias_pin", quoted(bias));
        line(depth, "}");
    }

    void cell(int depth, const NldmCell& cell) {
        line(depth, "cell (" + quoted(cell.name) + ") {");
        simple(depth + 1, "area", format_number(cell.area));
        pg_pin(depth + 1, "VGND", "primary_ground", "VNB");
        pg_pin(depth + 1, "VNB", "pwell", "");
        pg_pin(depth + 1, "VPB", "nwell", "");
        pg_pin(depth + 1, "VPWR", "primary_power", "VPB");
        for (const auto& entry : cell.pins) pin(depth + 1, entry);
        line(depth, "}");
    }

    std::string text() const { return out_.str(); }

private:
    std::ostringstream out_;
    double max_transition_ns_;
};

}  // namespace

std::string format_number(double value) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.10g", value == 0 ? 0.0 : value);
    return buffer;
}

LibraryHeader read_library_header(const std::string& config_path, const std::string& corner) {
    toml::table config;
    try {
        config = toml::parse_file(config_path);
    } catch (const toml::parse_error& error) {
        int line = error.source().begin.line;
        throw InputError(config_path, line, std::string(error.description()));
    }

    LibraryHeader header;
    auto library_name = config["library"]["name"].value<std::string>();
    if (!library_name || library_name->empty()) throw InputError(config_path, 0, "missing [library] name");
    header.name = *library_name + "_" + corner;
    header.corner = corner;

    const toml::array* corners = config["corner"].as_array();
    if (!corners) throw InputError(config_path, 0, "missing [[corner]] tables");
    for (const auto& node : *corners) {
        const toml::table* entry = node.as_table();
        if (!entry || (*entry)["name"].value<std::string>() != corner) continue;
        auto vdd = (*entry)["vdd"].value<double>();
        auto temp = (*entry)["temp"].value<double>();
        if (!vdd || !temp) throw InputError(config_path, 0, "corner '" + corner + "' lacks vdd or temp");
        header.voltage = *vdd;
        header.temperature = *temp;
        auto max_transition = config["grid"]["max_output_transition_ns"].value<double>();
        if (!max_transition) throw InputError(config_path, 0, "missing [grid] max_output_transition_ns");
        header.max_transition_ns = *max_transition;
        return header;
    }
    throw InputError(config_path, 0, "no corner named '" + corner + "'");
}

std::string write_library(const LibraryHeader& header, std::vector<NldmCell> cells) {
    std::sort(cells.begin(), cells.end(), [](const NldmCell& a, const NldmCell& b) { return a.name < b.name; });
    for (size_t i = 1; i < cells.size(); ++i)
        if (cells[i].name == cells[i - 1].name) throw std::runtime_error("cell " + cells[i].name + " is given twice");

    std::set<std::pair<size_t, size_t>> sizes;
    for (const auto& cell : cells)
        for (const auto& pin : cell.pins)
            for (const auto& timing : pin.timing)
                for (const auto& [name, table] : timing.tables)
                    if (!table.scalar()) sizes.insert({table.index_1.size(), table.index_2.size()});

    if (!(header.max_transition_ns > 0))
        throw std::runtime_error("maximum transition " + format_number(header.max_transition_ns) + " ns is not positive");
    Writer out(header.max_transition_ns);
    out.line(0, "/* Generated by stackarc liberty from nldm.json files; do not edit. */");
    if (!header.inputs_hash.empty()) out.line(0, inputs_hash_line(header.inputs_hash));
    out.line(0, "library (" + quoted(header.name) + ") {");

    // UNITS AND CONVENTIONS
    out.line(1, "technology (\"cmos\");");
    out.simple(1, "delay_model", quoted("table_lookup"));
    out.simple(1, "time_unit", quoted("1ns"));
    out.simple(1, "voltage_unit", quoted("1V"));
    out.simple(1, "current_unit", quoted("1mA"));
    out.simple(1, "pulling_resistance_unit", quoted("1kohm"));
    out.simple(1, "leakage_power_unit", quoted("1nW"));
    out.line(1, "capacitive_load_unit (1, \"pf\");");
    for (RiseFall rise_fall : {RiseFall::rise, RiseFall::fall}) {
        const std::string& edge = name(rise_fall);
        out.simple(1, std::string("input_threshold_pct_") + edge, std::to_string(kDelayThresholdPct));
        out.simple(1, std::string("output_threshold_pct_") + edge, std::to_string(kDelayThresholdPct));
        out.simple(1, std::string("slew_lower_threshold_pct_") + edge, std::to_string(kSlewLowerPct));
        out.simple(1, std::string("slew_upper_threshold_pct_") + edge, std::to_string(kSlewUpperPct));
    }
    out.simple(1, "slew_derate_from_library", "1.0");
    out.simple(1, "default_max_transition", format_number(header.max_transition_ns));

    // OPERATING CONDITIONS
    out.simple(1, "nom_process", "1");
    out.simple(1, "nom_voltage", format_number(header.voltage));
    out.simple(1, "nom_temperature", format_number(header.temperature));
    out.line(1, "operating_conditions (" + quoted(header.corner) + ") {");
    out.simple(2, "process", "1");
    out.simple(2, "voltage", format_number(header.voltage));
    out.simple(2, "temperature", format_number(header.temperature));
    out.line(1, "}");
    out.simple(1, "default_operating_conditions", quoted(header.corner));
    out.line(1, "voltage_map (\"VPWR\", " + format_number(header.voltage) + ");");
    out.line(1, "voltage_map (\"VGND\", 0);");
    out.line(1, "voltage_map (\"VPB\", " + format_number(header.voltage) + ");");
    out.line(1, "voltage_map (\"VNB\", 0);");

    // TABLE TEMPLATES
    // Every table carries its own indices, so a template only fixes the variables and the size.
    for (const auto& [rows, columns] : sizes) {
        out.line(1, "lu_table_template (\"delay_" + std::to_string(rows) + "x" + std::to_string(columns) + "\") {");
        out.simple(2, "variable_1", "input_net_transition");
        out.simple(2, "variable_2", "total_output_net_capacitance");
        std::vector<double> first(rows), second(columns);
        for (size_t i = 0; i < rows; ++i) first[i] = double(i + 1);
        for (size_t j = 0; j < columns; ++j) second[j] = double(j + 1);
        out.line(2, "index_1 (" + number_list(first) + ");");
        out.line(2, "index_2 (" + number_list(second) + ");");
        out.line(1, "}");
    }

    // CELLS
    for (const auto& cell : cells) out.cell(1, cell);
    out.line(0, "}");
    return out.text();
}

}  // namespace stackarc::liberty
