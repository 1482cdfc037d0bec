#include "csm/playback_config.h"

#include <cctype>
#include <cmath>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "spice/deck.h"
#include "util/error.h"
#include "util/files.h"

namespace stackarc::csm {

double PlaybackConfig::bound_pct(const std::string& model_class) const {
    for (const auto& entry : wider)
        if (entry.model_class == model_class) return entry.pct;
    return kBoundPct;
}

namespace {

class TableReader {
public:
    TableReader(const toml::table& table, std::string source, std::string where)
        : table_(table), source_(std::move(source)), where_(std::move(where)) {}

    std::string text(const std::string& key) {
        used_.insert(key);
        auto value = table_[key].value<std::string>();
        if (!value) fail(key, "is missing or not a string");
        return *value;
    }

    double number(const std::string& key) {
        used_.insert(key);
        auto value = table_[key].value<double>();
        if (!value) fail(key, "is missing or not a number");
        if (!std::isfinite(*value)) fail(key, "is not finite");
        return *value;
    }

    double positive(const std::string& key) {
        double value = number(key);
        if (!(value > 0)) fail(key, "must be positive, not " + spice_number(value));
        return value;
    }

    bool has(const std::string& key) const { return table_.contains(key); }

    // Every key of the table must have been read
    void no_other_keys() {
        for (const auto& entry : table_) {
            std::string key(entry.first.str());
            if (!used_.count(key)) fail(key, "is not a key of this table");
        }
    }

    [[noreturn]] void fail(const std::string& key, const std::string& what) const {
        throw InputError(source_, 0, "key '" + where_ + "." + key + "' " + what);
    }

private:
    const toml::table& table_;
    std::string source_;
    std::string where_;
    std::set<std::string> used_;
};

// Names go into decks and the csv, so they stay plain words
void check_name(const std::string& name, TableReader& reader) {
    if (name.empty()) reader.fail("name", "is empty");
    for (unsigned char c : name)
        if (!std::isalnum(c) && c != '_') reader.fail("name", "'" + name + "' holds a character other than letters, digits and _");
}

const toml::array& table_list(const toml::table& playback, const std::string& key, const std::string& source, bool required) {
    static const toml::array empty;
    const toml::node* node = playback.get(key);
    if (!node) {
        if (required) throw InputError(source, 0, "missing key 'playback." + key + "'");
        return empty;
    }
    const toml::array* list = node->as_array();
    if (!list || (required && list->empty()))
        throw InputError(source, 0, "key 'playback." + key + "' must be a non-empty list of tables ([[playback." + key + "]])");
    return *list;
}

}  // namespace

PlaybackConfig read_playback_text(const std::string& text, const std::string& source) {
    toml::table root;
    try {
        root = toml::parse(text, source);
    } catch (const toml::parse_error& error) {
        throw InputError(source, static_cast<int>(error.source().begin.line), std::string(error.description()));
    }
    const toml::table* playback = root["playback"].as_table();
    if (!playback) throw InputError(source, 0, "missing table [playback]");
    for (const auto& entry : *playback) {
        std::string key(entry.first.str());
        if (key != "shape" && key != "load" && key != "wider")
            throw InputError(source, 0, "key 'playback." + key + "' is not a key of [playback]");
    }

    PlaybackConfig config;
    std::set<std::string> names;

    // SHAPES
    const toml::array& shapes = table_list(*playback, "shape", source, true);
    for (size_t k = 0; k < shapes.size(); ++k) {
        const toml::table* table = shapes[k].as_table();
        if (!table) throw InputError(source, 0, "playback.shape[" + std::to_string(k) + "] is not a table");
        TableReader reader(*table, source, "playback.shape[" + std::to_string(k) + "]");
        InputShape shape;
        shape.name = reader.text("name");
        check_name(shape.name, reader);
        std::string kind = reader.text("kind");
        if (kind == "exponential") {
            shape.kind = ShapeKind::exponential;
            shape.tau_ns = reader.positive("tau_ns");
        } else if (kind == "two_slope") {
            shape.kind = ShapeKind::two_slope;
            shape.knee = reader.number("knee");
            if (!(shape.knee > 0 && shape.knee < 1)) reader.fail("knee", "must lie inside (0, 1), not " + spice_number(shape.knee));
            shape.first_ns = reader.positive("first_ns");
            shape.second_ns = reader.positive("second_ns");
        } else {
            reader.fail("kind", "'" + kind + "' is unknown (exponential, two_slope)");
        }
        reader.no_other_keys();
        if (!names.insert("shape " + shape.name).second) reader.fail("name", "'" + shape.name + "' is given twice");
        config.shapes.push_back(shape);
    }

    // LOADS
    const toml::array& loads = table_list(*playback, "load", source, true);
    for (size_t k = 0; k < loads.size(); ++k) {
        const toml::table* table = loads[k].as_table();
        if (!table) throw InputError(source, 0, "playback.load[" + std::to_string(k) + "] is not a table");
        TableReader reader(*table, source, "playback.load[" + std::to_string(k) + "]");
        OutputLoad load;
        load.name = reader.text("name");
        check_name(load.name, reader);
        std::string kind = reader.text("kind");
        if (kind == "capacitor") {
            load.kind = LoadKind::capacitor;
            load.near_pf = reader.positive("c_pf");
        } else if (kind == "rc_pi") {
            load.kind = LoadKind::rc_pi;
            load.near_pf = reader.positive("near_pf");
            load.resistance_ohm = reader.positive("r_ohm");
            load.far_pf = reader.positive("far_pf");
        } else {
            reader.fail("kind", "'" + kind + "' is unknown (capacitor, rc_pi)");
        }
        if (reader.has("drive_ohm")) load.drive_ohm = reader.positive("drive_ohm");
        reader.no_other_keys();
        if (!names.insert("load " + load.name).second) reader.fail("name", "'" + load.name + "' is given twice");
        config.loads.push_back(load);
    }

    // WIDER BOUNDS
    const toml::array& wider = table_list(*playback, "wider", source, false);
    for (size_t k = 0; k < wider.size(); ++k) {
        const toml::table* table = wider[k].as_table();
        if (!table) throw InputError(source, 0, "playback.wider[" + std::to_string(k) + "] is not a table");
        TableReader reader(*table, source, "playback.wider[" + std::to_string(k) + "]");
        WiderBound bound;
        bound.model_class = reader.text("class");
        if (bound.model_class.empty()) reader.fail("class", "is empty");
        bound.pct = reader.number("pct");
        if (!(bound.pct > kBoundPct) || bound.pct > kWidestBoundPct)
            reader.fail("pct", "must lie above 5% and at most at the specification's 10%, not " + spice_number(bound.pct) + "%");
        bound.reason = reader.text("reason");
        if (bound.reason.find_first_not_of(" \t") == std::string::npos) reader.fail("reason", "is empty");
        reader.no_other_keys();
        for (const auto& earlier : config.wider)
            if (earlier.model_class == bound.model_class)
                reader.fail("class", "'" + bound.model_class + "' has a wider bound already");
        config.wider.push_back(bound);
    }
    return config;
}

PlaybackConfig read_playback_config(const std::string& path) {
    std::string text;
    try {
        text = read_text(path);
    } catch (const std::exception&) {
        throw InputError(path, 0, "cannot read the configuration");
    }
    return read_playback_text(text, path);
}

// INPUT WAVEFORMS

std::string input_source(const InputShape& shape, bool rising, double vdd) {
    double start = rising ? 0 : vdd;
    double end = rising ? vdd : 0;
    std::ostringstream out;
    if (shape.kind == ShapeKind::exponential) {
        // The second edge of EXP() is put at 1 s, far past any stop time, so the source never returns
        double tau = shape.tau_ns * 1e-9;
        out << "EXP(" << spice_number(start) << " " << spice_number(end) << " " << spice_number(kRampStartNs * 1e-9) << " "
            << spice_number(tau) << " 1 " << spice_number(tau) << ")";
    } else {
        double knee_time = (kRampStartNs + shape.first_ns) * 1e-9;
        double end_time = (kRampStartNs + shape.first_ns + shape.second_ns) * 1e-9;
        double knee_level = start + shape.knee * (end - start);
        out << "PWL(0 " << spice_number(start) << " " << spice_number(kRampStartNs * 1e-9) << " " << spice_number(start) << " "
            << spice_number(knee_time) << " " << spice_number(knee_level) << " " << spice_number(end_time) << " "
            << spice_number(end) << ")";
    }
    return out.str();
}

double input_time_ns(const InputShape& shape, double share) {
    if (shape.kind == ShapeKind::exponential) return -shape.tau_ns * std::log(1.0 - share);
    if (share <= shape.knee) return shape.first_ns * share / shape.knee;
    return shape.first_ns + shape.second_ns * (share - shape.knee) / (1.0 - shape.knee);
}

double input_slew_ns(const InputShape& shape) { return input_time_ns(shape, kSlewUpperShare) - input_time_ns(shape, kSlewLowerShare); }

double input_settled_ns(const InputShape& shape) {
    if (shape.kind == ShapeKind::exponential) return kRampStartNs + 7.0 * shape.tau_ns;
    return kRampStartNs + shape.first_ns + shape.second_ns;
}

}  // namespace stackarc::csm
