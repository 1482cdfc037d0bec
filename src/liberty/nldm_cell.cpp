#include "liberty/nldm_cell.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <tuple>

#include <nlohmann/json.hpp>

#include "util/error.h"
#include "util/files.h"

namespace stackarc::liberty {

using nlohmann::json;

const std::vector<std::string> kTableNames = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

namespace {

class Reader {
public:
    explicit Reader(std::string source) : source_(std::move(source)) {}

    [[noreturn]] void fail(const std::string& where, const std::string& what) const {
        throw InputError(source_, 0, where + ": " + what);
    }

    const json& member(const json& object, const std::string& key, const std::string& where) const {
        if (!object.is_object()) fail(where, "is not an object");
        auto found = object.find(key);
        if (found == object.end()) fail(where, "missing key '" + key + "'");
        return *found;
    }

    std::string text(const json& object, const std::string& key, const std::string& where) const {
        const json& value = member(object, key, where);
        if (!value.is_string() || value.get<std::string>().empty()) fail(where, "'" + key + "' is not a non-empty string");
        return value.get<std::string>();
    }

    std::optional<std::string> text_or_null(const json& object, const std::string& key, const std::string& where) const {
        const json& value = member(object, key, where);
        if (value.is_null()) return std::nullopt;
        return text(object, key, where);
    }

    double number(const json& value, const std::string& where) const {
        if (!value.is_number()) fail(where, "is not a number");
        double result = value.get<double>();
        if (!std::isfinite(result)) fail(where, "is not finite");
        return result;
    }

    double number(const json& object, const std::string& key, const std::string& where) const {
        return number(member(object, key, where), where + "." + key);
    }

    std::vector<double> axis(const json& table, const std::string& key, const std::string& where) const {
        const json& values = member(table, key, where);
        std::string name = where + "." + key;
        if (!values.is_array() || values.empty()) fail(name, "is not a non-empty list");
        std::vector<double> result;
        for (const json& value : values) {
            double point = number(value, name);
            if (point < 0) fail(name, "holds a negative value");
            if (!result.empty() && point <= result.back()) fail(name, "is not strictly increasing");
            result.push_back(point);
        }
        return result;
    }

    NldmTable table(const json& value, const std::string& where) const {
        NldmTable result;
        if (value.is_number()) {
            result.values = {{number(value, where)}};
            return result;
        }
        result.index_1 = axis(value, "index_1", where);
        result.index_2 = axis(value, "index_2", where);
        const json& rows = member(value, "values", where);
        if (!rows.is_array() || rows.size() != result.index_1.size())
            fail(where, "values have " + std::to_string(rows.is_array() ? rows.size() : 0) + " rows for " +
                            std::to_string(result.index_1.size()) + " points of index_1");
        for (size_t i = 0; i < rows.size(); ++i) {
            if (!rows[i].is_array() || rows[i].size() != result.index_2.size())
                fail(where, "values row " + std::to_string(i) + " does not have " +
                                std::to_string(result.index_2.size()) + " entries for index_2");
            std::vector<double> row;
            for (const json& entry : rows[i]) row.push_back(number(entry, where + ".values"));
            result.values.push_back(std::move(row));
        }
        return result;
    }

private:
    std::string source_;
};

}  // namespace

NldmCell read_nldm_text(const std::string& text, const std::string& source) {
    Reader reader(source);
    json document;
    try {
        document = json::parse(text);
    } catch (const json::parse_error& error) {
        throw InputError(source, 0, std::string("not valid JSON: ") + error.what());
    }

    NldmCell cell;
    cell.name = reader.text(document, "cell", "top level");
    cell.corner = reader.text(document, "corner", "top level");
    cell.area = reader.number(document, "area", "top level");
    if (cell.area <= 0) reader.fail("area", "is not positive");

    // PINS
    const json& pins = reader.member(document, "pins", "top level");
    if (!pins.is_object() || pins.empty()) reader.fail("pins", "is not a non-empty object");
    for (const auto& [name, entry] : pins.items()) {
        std::string where = "pin " + name;
        NldmPin pin;
        pin.name = name;
        pin.direction = reader.text(entry, "direction", where);
        if (pin.direction == "input") {
            pin.capacitance = reader.number(entry, "capacitance", where);
            pin.rise_capacitance = reader.number(entry, "rise_capacitance", where);
            pin.fall_capacitance = reader.number(entry, "fall_capacitance", where);
        } else if (pin.direction == "output") {
            pin.function = reader.text(entry, "function", where);
            pin.three_state = reader.text_or_null(entry, "three_state", where);
            pin.max_capacitance = reader.number(entry, "max_capacitance", where);
            if (*pin.max_capacitance <= 0) reader.fail(where, "max_capacitance is not positive");

            // A three-state pin carries its capacitance with the driver off.
            if (pin.three_state || entry.contains("capacitance"))
                pin.capacitance = reader.number(entry, "capacitance", where);
            if (entry.contains("rise_capacitance")) pin.rise_capacitance = reader.number(entry, "rise_capacitance", where);
            if (entry.contains("fall_capacitance")) pin.fall_capacitance = reader.number(entry, "fall_capacitance", where);
        } else {
            reader.fail(where, "direction '" + pin.direction + "' is neither input nor output");
        }
        for (const auto& value : {pin.capacitance, pin.rise_capacitance, pin.fall_capacitance})
            if (value && *value < 0) reader.fail(where, "has a negative capacitance");
        cell.pins.push_back(std::move(pin));
    }
    std::sort(cell.pins.begin(), cell.pins.end(),
              [](const NldmPin& a, const NldmPin& b) { return a.name < b.name; });

    auto find_pin = [&](const std::string& name) -> NldmPin* {
        for (auto& pin : cell.pins)
            if (pin.name == name) return &pin;
        return nullptr;
    };

    // TIMING GROUPS
    const json& arcs = reader.member(document, "arcs", "top level");
    if (!arcs.is_array()) reader.fail("arcs", "is not a list");
    std::set<std::tuple<std::string, std::string, TimingType, TimingSense, std::string>> seen;
    for (size_t n = 0; n < arcs.size(); ++n) {
        const json& entry = arcs[n];
        std::string where = "arc " + std::to_string(n);
        NldmTiming timing;
        timing.related_pin = reader.text(entry, "related_pin", where);
        timing.pin = reader.text(entry, "pin", where);
        std::string type = reader.text(entry, "timing_type", where);
        std::string sense = reader.text(entry, "timing_sense", where);
        timing.when = reader.text_or_null(entry, "when", where);
        timing.sdf_cond = reader.text_or_null(entry, "sdf_cond", where);
        where += " (" + timing.related_pin + " -> " + timing.pin + ")";

        auto found_type = find_timing_type(type);
        if (!found_type) reader.fail(where, "unknown timing_type '" + type + "'");
        timing.timing_type = *found_type;
        auto found_sense = find_timing_sense(sense);
        if (!found_sense) reader.fail(where, "unknown timing_sense '" + sense + "'");
        timing.timing_sense = *found_sense;
        if (timing.when.has_value() != timing.sdf_cond.has_value())
            reader.fail(where, "has only one of when and sdf_cond");

        const NldmPin* related = find_pin(timing.related_pin);
        if (!related || related->direction != "input") reader.fail(where, "related_pin is not an input pin of the cell");
        NldmPin* pin = find_pin(timing.pin);
        if (!pin || pin->direction != "output") reader.fail(where, "pin is not an output pin of the cell");

        for (const auto& name : kTableNames)
            if (entry.contains(name)) timing.tables[name] = reader.table(entry.at(name), where + "." + name);
        if (!timing.tables.count("cell_rise") && !timing.tables.count("cell_fall"))
            reader.fail(where, "has neither cell_rise nor cell_fall");

        auto key = std::make_tuple(timing.related_pin, timing.pin, timing.timing_type, timing.timing_sense,
                                   timing.when.value_or(""));
        if (!seen.insert(key).second) reader.fail(where, "repeats an earlier timing group");
        pin->timing.push_back(std::move(timing));
    }

    const json& failures = reader.member(document, "failures", "top level");
    if (!failures.is_array()) reader.fail("failures", "is not a list");
    return cell;
}

NldmCell read_nldm_file(const std::string& path) { return read_nldm_text(read_text(path), path); }

}  // namespace stackarc::liberty
