#include "csm/playback.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <limits>
#include <sstream>

#include "spice/measure.h"
#include "util/error.h"
#include "util/files.h"

namespace stackarc::csm {

using nlohmann::json;

// CSM.JSON

std::string CsmModel::label() const {
    return related_pin + "->" + pin + "/" + (when ? *when : "always") + "/" + stackarc::name(input_edge);
}

std::string CsmModel::pending_key(const std::string& cell) const { return "csm:" + cell + "/" + label(); }

namespace {

bool plain_word(const std::string& text) {
    if (text.empty()) return false;
    for (unsigned char c : text)
        if (std::isspace(c) || c == ',' || c == '"' || c < 0x20) return false;
    return true;
}

std::string lower(std::string text) {
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string> words(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> result;
    for (std::string word; in >> word;) result.push_back(word);
    return result;
}

}  // namespace

CsmCell read_csm_text(const std::string& text, const std::string& source) {
    json document;
    try {
        document = json::parse(text);
    } catch (const json::parse_error& error) {
        throw InputError(source, 0, std::string("not valid JSON: ") + error.what());
    }
    if (!document.is_object()) throw InputError(source, 0, "top level is not an object");

    auto text_of = [&](const json& object, const char* key, const std::string& where) {
        if (!object.contains(key) || !object.at(key).is_string() || object.at(key).get<std::string>().empty())
            throw InputError(source, 0, where + ": missing or empty '" + key + "'");
        return object.at(key).get<std::string>();
    };
    auto edge_of = [&](const json& object, const char* key, const std::string& where) {
        std::string edge = text_of(object, key, where);
        auto found = find_rise_fall(edge);
        if (!found) throw InputError(source, 0, where + ": '" + key + "' is '" + edge + "', not rise or fall");
        return *found;
    };

    CsmCell cell;
    cell.cell = text_of(document, "cell", "top level");
    cell.corner = text_of(document, "corner", "top level");
    if (!document.contains("vdd") || !document.at("vdd").is_number() || !(document.at("vdd").get<double>() > 0))
        throw InputError(source, 0, "top level: missing or non-positive 'vdd'");
    cell.vdd = document.at("vdd").get<double>();
    cell.netlist = text_of(document, "netlist", "top level");
    cell.power = text_of(document, "power", "top level");
    cell.ground = text_of(document, "ground", "top level");
    cell.nwell = text_of(document, "nwell", "top level");
    cell.pwell = text_of(document, "pwell", "top level");
    const json& ports = document.contains("ports") ? document.at("ports") : json();
    if (!ports.is_array() || ports.empty()) throw InputError(source, 0, "top level: missing or empty list 'ports'");
    for (const auto& port : ports) {
        if (!port.is_string() || !plain_word(port.get<std::string>())) throw InputError(source, 0, "'ports' holds a bad port name");
        cell.ports.push_back(port.get<std::string>());
    }
    auto is_port = [&](const std::string& name) { return std::find(cell.ports.begin(), cell.ports.end(), name) != cell.ports.end(); };

    if (!document.contains("models") || !document.at("models").is_array()) throw InputError(source, 0, "missing list 'models'");
    const json& models = document.at("models");
    std::set<std::string> names, keys;
    for (size_t n = 0; n < models.size(); ++n) {
        const json& entry = models[n];
        std::string where = "model " + std::to_string(n);
        if (!entry.is_object()) throw InputError(source, 0, where + " is not an object");
        CsmModel model;
        model.name = text_of(entry, "name", where);
        if (!plain_word(model.name)) throw InputError(source, 0, where + ": name '" + model.name + "' is not a subcircuit name");
        where += " (" + model.name + ")";
        model.related_pin = text_of(entry, "related_pin", where);
        model.pin = text_of(entry, "pin", where);
        if (!is_port(model.related_pin) || !is_port(model.pin))
            throw InputError(source, 0, where + ": pin " + model.related_pin + " or " + model.pin + " is not a port");
        try {
            model.timing_type = timing_type_of(text_of(entry, "timing_type", where), where + ": timing_type");
        } catch (const std::invalid_argument& error) {
            throw InputError(source, 0, error.what());
        }
        if (!entry.contains("state") || !entry.at("state").is_number_unsigned())
            throw InputError(source, 0, where + ": missing or negative 'state'");
        model.state = entry.at("state").get<size_t>();
        if (!entry.contains("side") || !entry.at("side").is_object()) throw InputError(source, 0, where + ": missing object 'side'");
        for (const auto& [pin, level] : entry.at("side").items()) {
            if (!is_port(pin)) throw InputError(source, 0, where + ": side input " + pin + " is not a port");
            if (!level.is_number_integer() || (level.get<int>() != 0 && level.get<int>() != 1))
                throw InputError(source, 0, where + ": side input " + pin + " is not 0 or 1");
            model.side[pin] = level.get<int>();
        }
        if (!entry.contains("when") || !(entry.at("when").is_null() || entry.at("when").is_string()))
            throw InputError(source, 0, where + ": 'when' must be a string or null");
        if (entry.at("when").is_string()) model.when = entry.at("when").get<std::string>();
        model.input_edge = edge_of(entry, "input_edge", where);
        model.output_edge = edge_of(entry, "output_edge", where);
        model.model_class = text_of(entry, "class", where);
        if (!plain_word(model.model_class)) throw InputError(source, 0, where + ": class '" + model.model_class + "' holds a blank or comma");
        model.status = text_of(entry, "status", where);
        if (model.status != "fitted" && model.status != "not_built" && model.status != "failed")
            throw InputError(source, 0, where + ": status '" + model.status + "' is not fitted, not_built or failed");
        if (entry.contains("reason") && !entry.at("reason").is_null()) {
            if (!entry.at("reason").is_string()) throw InputError(source, 0, where + ": 'reason' is not a string");
            model.reason = entry.at("reason").get<std::string>();
        }
        if (model.status != "fitted" && model.reason.empty())
            throw InputError(source, 0, where + ": a model that is " + model.status + " needs its reason");
        if (!names.insert(model.name).second) throw InputError(source, 0, where + ": name given twice");
        if (!keys.insert(model.pending_key(cell.cell)).second)
            throw InputError(source, 0, where + ": " + model.pending_key(cell.cell) + " has a second model");
        cell.models.push_back(model);
    }
    return cell;
}

CsmCell read_csm_file(const std::string& path) {
    std::string text;
    try {
        text = read_text(path);
    } catch (const std::exception&) {
        throw InputError(path, 0, "cannot read the model list");
    }
    return read_csm_text(text, path);
}

// MODEL FILES

const Subcircuit* ModelFile::find(const std::string& name) const {
    for (const auto& subcircuit : subcircuits)
        if (subcircuit.name == name) return &subcircuit;
    return nullptr;
}

ModelFile read_model_file_text(const std::string& text, const std::string& source) {
    ModelFile file;
    std::istringstream in(text);
    std::string comments;  // comment lines waiting for their .subckt
    Subcircuit current;
    bool inside = false;
    int opened = 0, number = 0;
    std::set<std::string> names;
    for (std::string line; std::getline(in, line);) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        auto fields = words(line);
        std::string first = fields.empty() ? "" : lower(fields.front());
        if (first == ".end") throw InputError(source, number, ".end in a model file would end the deck that includes it");
        if (inside) {
            if (first == ".subckt") throw InputError(source, number, ".subckt inside subcircuit " + current.name);
            current.text += line + "\n";
            if (first == ".ends") {
                file.subcircuits.push_back(current);
                inside = false;
            }
            continue;
        }
        if (first == ".subckt") {
            size_t nodes = 0;
            for (size_t k = 2; k < fields.size() && fields[k].find('=') == std::string::npos && lower(fields[k]) != "params:"; ++k)
                ++nodes;
            if (fields.size() < 2 || nodes != 4)
                throw InputError(source, number, "subcircuit line is not '.subckt NAME in out vpwr vgnd'");
            if (!names.insert(fields[1]).second) throw InputError(source, number, "subcircuit " + fields[1] + " is defined twice");
            current = {fields[1], comments + line + "\n"};
            comments.clear();
            inside = true;
            opened = number;
        } else if (first == ".ends") {
            throw InputError(source, number, ".ends without .subckt");
        } else if (!line.empty() && line.front() == '*') {
            comments += line + "\n";
        } else {
            file.preamble += comments;
            comments.clear();
            if (!fields.empty()) file.preamble += line + "\n";
        }
    }
    if (inside) throw InputError(source, opened, "subcircuit " + current.name + " has no .ends");
    file.preamble += comments;
    return file;
}

ModelFile read_model_file(const std::string& path) {
    std::string text;
    try {
        text = read_text(path);
    } catch (const std::exception&) {
        throw InputError(path, 0, "cannot read the model file");
    }
    return read_model_file_text(text, path);
}

std::string model_file_text(const ModelFile& file, const std::set<std::string>& names) {
    std::string text = file.preamble;
    for (const auto& subcircuit : file.subcircuits)
        if (names.count(subcircuit.name)) text += "\n" + subcircuit.text;
    return text;
}

// POINTS

double bound_of(double netlist_ps, double pct, double floor_ps) { return std::max(pct / 100.0 * std::fabs(netlist_ps), floor_ps); }

bool within_bound(double model_ps, double netlist_ps, double pct, double floor_ps) {
    return std::fabs(model_ps - netlist_ps) <= bound_of(netlist_ps, pct, floor_ps);
}

namespace {

std::string signed_number(double value, int decimals) {
    char buffer[48];
    std::snprintf(buffer, sizeof buffer, "%+.*f", decimals, value);
    return buffer;
}

std::string error_text(double model_ps, double netlist_ps) {
    double error = model_ps - netlist_ps;
    std::string pct = netlist_ps != 0 ? signed_number(error / std::fabs(netlist_ps) * 100.0, 2) + "%" : "inf%";
    return pct + " (" + signed_number(error, 2) + " ps)";
}

std::string bound_text(const PlaybackPoint& point) {
    char buffer[80];
    std::snprintf(buffer, sizeof buffer, "%g%% or %g ps", point.bound_pct, point.bound_ps);
    return buffer;
}

}  // namespace

void judge(PlaybackPoint& point) {
    if (!point.measured()) throw RunError(point.model + " " + point.shape + "/" + point.load + ": judged without its values");
    bool delay_ok = within_bound(*point.model_delay_ps, *point.netlist_delay_ps, point.bound_pct, point.bound_ps);
    if (point.releases()) {
        point.status = delay_ok ? "pass" : "miss";
        point.reason = delay_ok ? "" : "release " + error_text(*point.model_delay_ps, *point.netlist_delay_ps) + " over " +
                                           bound_text(point);
        return;
    }
    bool slew_ok = within_bound(*point.model_slew_ps, *point.netlist_slew_ps, point.bound_pct, point.bound_ps);
    if (delay_ok && slew_ok) {
        point.status = "pass";
        point.reason.clear();
        return;
    }
    std::string reason;
    if (!delay_ok) reason = "delay " + error_text(*point.model_delay_ps, *point.netlist_delay_ps);
    if (!slew_ok) reason += std::string(reason.empty() ? "" : ", ") + "slew " + error_text(*point.model_slew_ps, *point.netlist_slew_ps);
    point.status = "miss";
    point.reason = reason + " over " + bound_text(point);
}

double excess(const PlaybackPoint& point) {
    if (!point.measured()) return std::numeric_limits<double>::infinity();
    double delay = std::fabs(*point.model_delay_ps - *point.netlist_delay_ps) /
                   bound_of(*point.netlist_delay_ps, point.bound_pct, point.bound_ps);
    if (point.releases()) return delay;
    double slew = std::fabs(*point.model_slew_ps - *point.netlist_slew_ps) /
                  bound_of(*point.netlist_slew_ps, point.bound_pct, point.bound_ps);
    return std::max(delay, slew);
}

size_t worst_point(const std::vector<PlaybackPoint>& points) {
    if (points.empty()) throw RunError("no playback point to take a worst from");
    size_t worst = 0;
    for (size_t k = 1; k < points.size(); ++k)
        if (excess(points[k]) > excess(points[worst])) worst = k;
    return worst;
}

std::string describe_worst(const PlaybackPoint& point) {
    std::string where = point.shape + "/" + point.load;
    if (!point.measured()) return where + ": " + point.status + (point.reason.empty() ? "" : " (" + point.reason + ")");
    if (point.releases())
        return where + ": release " + error_text(*point.model_delay_ps, *point.netlist_delay_ps) + ", bound " + bound_text(point);
    return where + ": delay " + error_text(*point.model_delay_ps, *point.netlist_delay_ps) + ", slew " +
           error_text(*point.model_slew_ps, *point.netlist_slew_ps) + ", bound " + bound_text(point);
}

// PLAYBACK.CSV

const std::vector<std::string> kPlaybackColumns = {
    "model",         "pending_key",    "class",          "timing_type",    "shape",          "load",          "netlist_delay_ps",
    "model_delay_ps", "netlist_slew_ps", "model_slew_ps", "delay_error_pct", "delay_error_ps", "slew_error_pct",
    "slew_error_ps",  "bound_pct",      "bound_ps",       "status",         "reason"};

namespace {

std::string csv_field(const std::string& text) {
    std::string clean = text;
    std::replace(clean.begin(), clean.end(), '\n', ' ');
    if (clean.find_first_of(",\"") == std::string::npos) return clean;
    std::string quoted = "\"";
    for (char c : clean) quoted += c == '"' ? std::string("\"\"") : std::string(1, c);
    return quoted + "\"";
}

std::string fixed(const std::optional<double>& value, int decimals) {
    if (!value) return "";
    char buffer[48];
    std::snprintf(buffer, sizeof buffer, "%.*f", decimals, *value);
    return buffer;
}

std::optional<double> error_pct(const std::optional<double>& model, const std::optional<double>& netlist) {
    if (!model || !netlist || *netlist == 0) return std::nullopt;
    return (*model - *netlist) / std::fabs(*netlist) * 100.0;
}

std::optional<double> error_ps(const std::optional<double>& model, const std::optional<double>& netlist) {
    if (!model || !netlist) return std::nullopt;
    return *model - *netlist;
}

// Splits one csv line; a quoted field may hold commas and doubled quotes
bool split_csv(const std::string& line, std::vector<std::string>& fields) {
    fields.clear();
    std::string field;
    bool quoted = false, was_quoted = false;
    for (size_t k = 0; k < line.size(); ++k) {
        char c = line[k];
        if (quoted) {
            if (c == '"' && k + 1 < line.size() && line[k + 1] == '"') {
                field += '"';
                ++k;
            } else if (c == '"') {
                quoted = false;
            } else {
                field += c;
            }
        } else if (c == '"') {
            if (!field.empty() || was_quoted) return false;
            quoted = was_quoted = true;
        } else if (c == ',') {
            fields.push_back(field);
            field.clear();
            was_quoted = false;
        } else {
            if (was_quoted) return false;
            field += c;
        }
    }
    if (quoted) return false;
    fields.push_back(field);
    return true;
}

}  // namespace

std::string playback_csv(const std::vector<PlaybackPoint>& points) {
    std::string text;
    for (size_t k = 0; k < kPlaybackColumns.size(); ++k) text += (k ? "," : "") + kPlaybackColumns[k];
    text += "\n";
    for (const auto& point : points) {
        std::vector<std::string> fields = {point.model,
                                           point.key,
                                           point.model_class,
                                           name(point.timing_type),
                                           point.shape,
                                           point.load,
                                           fixed(point.netlist_delay_ps, 4),
                                           fixed(point.model_delay_ps, 4),
                                           fixed(point.netlist_slew_ps, 4),
                                           fixed(point.model_slew_ps, 4),
                                           fixed(error_pct(point.model_delay_ps, point.netlist_delay_ps), 3),
                                           fixed(error_ps(point.model_delay_ps, point.netlist_delay_ps), 4),
                                           fixed(error_pct(point.model_slew_ps, point.netlist_slew_ps), 3),
                                           fixed(error_ps(point.model_slew_ps, point.netlist_slew_ps), 4),
                                           spice_number(point.bound_pct),
                                           spice_number(point.bound_ps),
                                           point.status,
                                           point.reason};
        for (size_t k = 0; k < fields.size(); ++k) text += (k ? "," : "") + csv_field(fields[k]);
        text += "\n";
    }
    return text;
}

std::vector<PlaybackPoint> read_playback_csv_text(const std::string& text, const std::string& source) {
    std::istringstream in(text);
    std::string line;
    std::vector<std::string> fields;
    if (!std::getline(in, line)) throw InputError(source, 0, "empty file, no header");
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (!split_csv(line, fields) || fields != kPlaybackColumns) throw InputError(source, 1, "header is not the playback header");

    std::vector<PlaybackPoint> points;
    int number = 1;
    while (std::getline(in, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (line.empty()) continue;
        if (!split_csv(line, fields) || fields.size() != kPlaybackColumns.size())
            throw InputError(source, number, "row does not have " + std::to_string(kPlaybackColumns.size()) + " fields");
        auto number_of = [&](size_t column, bool required) -> std::optional<double> {
            const std::string& field = fields[column];
            if (field.empty()) {
                if (required) throw InputError(source, number, "empty " + kPlaybackColumns[column]);
                return std::nullopt;
            }
            char* end = nullptr;
            double value = std::strtod(field.c_str(), &end);
            if (end != field.c_str() + field.size() || !std::isfinite(value))
                throw InputError(source, number, "unreadable " + kPlaybackColumns[column] + " '" + field + "'");
            return value;
        };
        PlaybackPoint point;
        point.model = fields[0];
        point.key = fields[1];
        point.model_class = fields[2];
        point.shape = fields[4];
        point.load = fields[5];
        for (size_t column = 0; column < 6; ++column)
            if (fields[column].empty()) throw InputError(source, number, "empty " + kPlaybackColumns[column]);
        auto type = find_timing_type(fields[3]);
        if (!type) throw InputError(source, number, "unknown timing_type '" + fields[3] + "'");
        point.timing_type = *type;
        point.netlist_delay_ps = number_of(6, false);
        point.model_delay_ps = number_of(7, false);
        point.netlist_slew_ps = number_of(8, false);
        point.model_slew_ps = number_of(9, false);
        for (size_t column = 10; column < 14; ++column) number_of(column, false);
        point.bound_pct = *number_of(14, true);
        point.bound_ps = *number_of(15, true);
        point.status = fields[16];
        point.reason = fields[17];
        if (point.releases() && (point.load != kHeldLoad || point.netlist_slew_ps || point.model_slew_ps))
            throw InputError(source, number, std::string("a disable point has the load ") + kHeldLoad + " and no slew");
        if (point.status == "pass" || point.status == "miss") {
            if (point.status == "pass" && !point.measured())
                throw InputError(source, number, "a passing point lacks a delay or slew value");
        } else if (point.status == "no_crossing" || point.status == "not_settled") {
            if (point.reason.empty()) throw InputError(source, number, point.status + " without a reason");
        } else {
            throw InputError(source, number, "unknown status '" + point.status + "'");
        }
        points.push_back(point);
    }
    return points;
}

std::vector<PlaybackPoint> read_playback_csv(const std::string& path) {
    std::string text;
    try {
        text = read_text(path);
    } catch (const std::exception&) {
        throw InputError(path, 0, "cannot read the playback results");
    }
    return read_playback_csv_text(text, path);
}

// DECKS

double playback_stop_ns(const InputShape& shape, double transition_ns) {
    return input_settled_ns(shape) + 2.5 * std::max(transition_ns, 0.0) + 0.1;
}

double table_load_pf(const json& nldm, const std::string& pin, double placed_pf, const std::string& source) {
    if (!nldm.contains("pins") || !nldm.at("pins").is_object()) throw InputError(source, 0, "missing object 'pins'");
    const json& pins = nldm.at("pins");
    if (!pins.contains(pin) || !pins.at(pin).is_object()) throw InputError(source, 0, "'pins' has no pin " + pin);
    const json& entry = pins.at(pin);
    if (!entry.contains("three_state") || entry.at("three_state").is_null()) return placed_pf;
    if (!entry.at("three_state").is_string())
        throw InputError(source, 0, "pin " + pin + ": 'three_state' is neither a condition nor null");
    if (!entry.contains("capacitance") || !entry.at("capacitance").is_number() || !(entry.at("capacitance").get<double>() > 0))
        throw InputError(source, 0, "three-state pin " + pin + " lacks a positive 'capacitance'");
    return placed_pf + entry.at("capacitance").get<double>();
}

namespace {

// Netlist or model under test, its includes and the side inputs of the state
struct DeviceUnderTest {
    std::string includes, dut, sources;
    std::vector<std::string> files;
};

DeviceUnderTest device_under_test(const CellSetup& setup, const CsmModel& model, Side side, const std::string& model_path) {
    DeviceUnderTest result;
    if (side == Side::netlist) {
        result.includes = ".include " + setup.model_file + "\n.include " + setup.netlist;
        result.dut = "Xdut " + port_list(setup) + " " + setup.cell;
        result.sources = side_sources(setup, model.side);
        result.files = {setup.model_file, setup.netlist};
    } else {
        result.includes = ".include " + model_path;
        result.dut = "Xcsm " + model.related_pin + " " + model.pin + " vpwr vgnd " + model.name;
        result.files = {model_path};
    }
    return result;
}

}  // namespace

Deck playback_deck(const CellSetup& setup, const CsmModel& model, const InputShape& shape,
                   const std::vector<PointRequest>& points, Side side, const std::string& model_path,
                   const std::string& name) {
    const double vdd = setup.corner.vdd;
    bool input_rises = model.input_edge == RiseFall::rise;
    bool output_rises = model.output_edge == RiseFall::rise;
    std::string point_template = read_template(setup.template_dir, "playback_point.sp");

    std::string lines;
    for (size_t k = 0; k < points.size(); ++k) {
        const auto& point = points[k];
        bool pi = point.load.kind == LoadKind::rc_pi;
        double step = max_step_s(point.transition_ns);
        auto fields = edge_measure_fields(model.pin, input_rises, output_rises, vdd);
        fields.insert({{"R_DRIVE", point.load.drive_ohm > 0 ? spice_number(point.load.drive_ohm) : "1e-3"},
                       {"C_NEAR", spice_number(point.load.near_pf * 1e-12)},
                       {"R_WIRE", pi ? spice_number(point.load.resistance_ohm) : "1"},
                       {"C_FAR", pi ? spice_number(point.load.far_pf * 1e-12) : "0"},
                       {"TSTEP", spice_number(step)},
                       {"TSTOP", spice_number(point.stop_ns * 1e-9)},
                       {"TMAX", spice_number(step)},
                       {"T_SETTLED", spice_number(point.stop_ns * 0.999e-9)},
                       {"ID", std::to_string(k)}});
        lines += fill_template(point_template, fields, "playback_point.sp");
    }

    if (model.releases()) throw RunError(model.label() + ": a disable edge is played back by release_deck");
    // an enabled output floats before its edge, so it starts at the other rail on both sides
    std::string start;
    if (model.enables()) start = ".ic v(" + model.pin + ")=" + (output_rises ? "0" : spice_number(vdd));

    DeviceUnderTest under_test = device_under_test(setup, model, side, model_path);
    Deck deck;
    deck.name = name;
    deck.includes = under_test.files;
    deck.text = fill_template(read_template(setup.template_dir, "playback.sp"),
                              {{"CELL", setup.cell},
                               {"ARC", model.label()},
                               {"SIDE", side == Side::netlist ? "extracted netlist" : "current-source model"},
                               {"SHAPE", shape.name},
                               {"INCLUDES", under_test.includes},
                               {"TEMP", spice_number(setup.corner.temp)},
                               {"DUT", under_test.dut},
                               {"VDD", spice_number(vdd)},
                               {"INPUT", model.related_pin},
                               {"INPUT_SOURCE", input_source(shape, input_rises, vdd)},
                               {"SIDE_SOURCES", under_test.sources},
                               {"OUTPUT", model.pin},
                               {"OUTPUT_START", start},
                               {"POINTS", lines}},
                              "playback.sp");
    return deck;
}

Deck release_deck(const CellSetup& setup, const CsmModel& model, const InputShape& shape, double stop_ns, Side side,
                  const std::string& model_path, const std::string& name) {
    if (!model.releases()) throw RunError(model.label() + ": only a disable edge is played back with its output held");
    const double vdd = setup.corner.vdd;
    bool input_rises = model.input_edge == RiseFall::rise;
    double step = max_step_s(0);
    DeviceUnderTest under_test = device_under_test(setup, model, side, model_path);
    Deck deck;
    deck.name = name;
    deck.includes = under_test.files;
    deck.text = fill_template(read_template(setup.template_dir, "playback_release.sp"),
                              {{"CELL", setup.cell},
                               {"ARC", model.label()},
                               {"SIDE", side == Side::netlist ? "extracted netlist" : "current-source model"},
                               {"SHAPE", shape.name},
                               {"INCLUDES", under_test.includes},
                               {"TEMP", spice_number(setup.corner.temp)},
                               {"DUT", under_test.dut},
                               {"VDD", spice_number(vdd)},
                               {"INPUT", model.related_pin},
                               {"INPUT_SOURCE", input_source(shape, input_rises, vdd)},
                               {"SIDE_SOURCES", under_test.sources},
                               {"OUTPUT", model.pin},
                               {"V_HOLD", spice_number(kHeldOutputShare * vdd)},
                               {"V_HALF", spice_number(kDelayShare * vdd)},
                               {"INPUT_EDGE", stackarc::name(model.input_edge)},
                               {"SHARE", spice_number(kReleaseShare)},
                               {"T_BEFORE", spice_number(0.5 * kRampStartNs * 1e-9)},
                               {"TSTEP", spice_number(step)},
                               {"TSTOP", spice_number(stop_ns * 1e-9)},
                               {"TMAX", spice_number(step)},
                               {"T_SETTLED", spice_number(stop_ns * 0.999e-9)}},
                              "playback_release.sp");
    return deck;
}

ReleaseOutcome read_release(const std::vector<std::string>& lines) {
    // below this the share has no meaning; the held ebufn_2 carries 107 and 317 uA
    constexpr double kLeastCurrent = 1e-9;
    ReleaseOutcome outcome;
    PointValues level = read_points(lines, {0}, 2), crossing = read_points(lines, {1}, 1);
    if (!level.values.count(0)) {
        outcome.status = "no_crossing";
        outcome.reason = "no output current (" + level.failed[0] + ")";
        return outcome;
    }
    double share = level.values[0][0], before = level.values[0][1];
    if (!(std::fabs(before) >= kLeastCurrent)) {
        outcome.status = "no_crossing";
        outcome.reason = "output current before the edge is " + spice_number(before) + " A";
        return outcome;
    }
    char percent[40];
    std::snprintf(percent, sizeof percent, "%.1f%%", share * 100);
    if (!crossing.values.count(1)) {
        outcome.status = "no_crossing";
        outcome.reason = "output current never falls to " + spice_number(kReleaseShare * 100) + "% of its value before the edge (" +
                         percent + " of it at the stop time)";
        return outcome;
    }
    if (!(share < kReleaseShare)) {
        outcome.status = "not_settled";
        outcome.reason = std::string("output current back at ") + percent + " of its value before the edge at the stop time";
        return outcome;
    }
    outcome.release_s = crossing.values[1][0];
    return outcome;
}

std::optional<Table> transition_table(const json& nldm, const CsmModel& model, const std::string& source) {
    if (!nldm.contains("arcs") || !nldm.at("arcs").is_array()) throw InputError(source, 0, "missing list 'arcs'");
    // A three-state arc has one sense for both output edges and at most one group without a condition
    const std::string& sense =
        name(model.input_edge == model.output_edge ? TimingSense::positive_unate : TimingSense::negative_unate);
    bool any_sense = model.timing_type != TimingType::combinational;
    std::string key = name(model.output_edge) + "_transition";
    const json* conditional = nullptr;
    const json* plain = nullptr;
    for (const auto& arc : nldm.at("arcs")) {
        if (!arc.is_object() || arc.value("related_pin", "") != model.related_pin || arc.value("pin", "") != model.pin ||
            arc.value("timing_type", "") != name(model.timing_type) || !arc.contains(key))
            continue;
        const json& when = arc.contains("when") ? arc.at("when") : json();
        if (model.when && when.is_string() && when.get<std::string>() == *model.when) conditional = &arc;
        if (when.is_null() && (any_sense || arc.value("timing_sense", "") == sense)) plain = &arc;
    }
    const json* chosen = conditional ? conditional : plain;
    if (!chosen) return std::nullopt;

    const json& entry = chosen->at(key);
    Table table;
    try {
        if (entry.is_number()) {
            table = {{0.0}, {0.0}, {{entry.get<double>()}}};
        } else {
            table.index_1 = entry.at("index_1").get<std::vector<double>>();
            table.index_2 = entry.at("index_2").get<std::vector<double>>();
            table.values = entry.at("values").get<std::vector<std::vector<double>>>();
        }
    } catch (const json::exception& error) {
        throw InputError(source, 0, model.label() + ": unreadable " + key + " table: " + error.what());
    }
    bool shaped = !table.index_1.empty() && !table.index_2.empty() && table.values.size() == table.index_1.size();
    for (const auto& row : table.values) shaped = shaped && row.size() == table.index_2.size();
    if (!shaped) throw InputError(source, 0, model.label() + ": " + key + " table does not match its indices");
    return table;
}

}  // namespace stackarc::csm
