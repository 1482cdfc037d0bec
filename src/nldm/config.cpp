#include "nldm/config.h"

#include <cstdlib>
#include <filesystem>
#include <toml++/toml.hpp>

#include "spice/deck.h"
#include "util/error.h"
#include "util/files.h"

namespace stackarc {

const Corner& Config::corner(const std::string& name) const {
    for (const auto& candidate : corners)
        if (candidate.name == name) return candidate;
    throw InputError(path, 0, "no corner '" + name + "'");
}

std::string expand_variables(const std::string& text) {
    std::string out;
    for (size_t i = 0; i < text.size(); ++i) {
        if (text[i] != '$') {
            out += text[i];
            continue;
        }
        size_t end = i + 1;
        while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_')) ++end;
        std::string name = text.substr(i + 1, end - i - 1);
        const char* value = std::getenv(name.c_str());
        if (!value || !*value) throw std::runtime_error("environment variable " + name + " is not set");
        out += value;
        i = end - 1;
    }
    return out;
}

namespace {

// Kits this tool knows how to characterise
const char* const kKnownKits[] = {"sky130hd"};

template <typename T>
T required(const toml::node_view<const toml::node>& node, const std::string& path, const std::string& key) {
    auto value = node.value<T>();
    if (!value) throw InputError(path, 0, "missing or mistyped key '" + key + "'");
    return *value;
}

}  // namespace

Config read_config(const std::string& path) {
    toml::table table;
    try {
        table = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw InputError(path, static_cast<int>(error.source().begin.line), std::string(error.description()));
    }
    const toml::table& root = table;
    Config config;
    config.path = path;

    // KIT
    config.kit = required<std::string>(root["kit"]["name"], path, "kit.name");
    bool known = false;
    for (const char* kit : kKnownKits) known = known || config.kit == kit;
    if (!known) throw InputError(path, 0, "unknown kit '" + config.kit + "' (known: sky130hd)");
    try {
        config.models = expand_variables(required<std::string>(root["kit"]["models"], path, "kit.models"));
        config.mag_dir = expand_variables(required<std::string>(root["kit"]["mag_dir"], path, "kit.mag_dir"));
        config.liberty_dir = expand_variables(required<std::string>(root["kit"]["liberty_dir"], path, "kit.liberty_dir"));
    } catch (const InputError&) {
        throw;
    } catch (const std::exception& error) {
        throw InputError(path, 0, error.what());
    }
    if (!std::filesystem::exists(config.models + "/continuous/models_fet.spice"))
        throw InputError(path, 0, "kit models not found under " + config.models);

    // CORNERS
    const toml::array* corners = root["corner"].as_array();
    if (!corners || corners->empty()) throw InputError(path, 0, "no [[corner]]");
    for (const auto& node : *corners) {
        const toml::table* entry = node.as_table();
        if (!entry) throw InputError(path, 0, "[[corner]] is not a table");
        toml::node_view<const toml::node> view(entry);
        Corner corner;
        corner.name = required<std::string>(view["name"], path, "corner.name");
        corner.process = required<std::string>(view["process"], path, "corner.process");
        corner.vdd = required<double>(view["vdd"], path, "corner.vdd");
        corner.temp = required<double>(view["temp"], path, "corner.temp");
        corner.kit_liberty = required<std::string>(view["kit_liberty"], path, "corner.kit_liberty");
        config.corners.push_back(corner);
    }

    // LIBRARY
    config.library_name = required<std::string>(root["library"]["name"], path, "library.name");
    const toml::array* cells = root["library"]["cells"].as_array();
    if (!cells) throw InputError(path, 0, "missing key 'library.cells'");
    for (const auto& cell : *cells) {
        auto name = cell.value<std::string>();
        if (!name) throw InputError(path, 0, "library.cells holds a non-string");
        config.cells.push_back(*name);
    }

    // GRID
    auto grid = root["grid"];
    config.grid.slew_min_ns = required<double>(grid["slew_min_ns"], path, "grid.slew_min_ns");
    config.grid.slew_max_ns = required<double>(grid["slew_max_ns"], path, "grid.slew_max_ns");
    config.grid.load_min_pf = required<double>(grid["load_min_pf"], path, "grid.load_min_pf");
    config.grid.max_output_transition_ns =
        required<double>(grid["max_output_transition_ns"], path, "grid.max_output_transition_ns");
    config.grid.base_points = static_cast<int>(required<int64_t>(grid["base_points"], path, "grid.base_points"));
    config.grid.max_points = static_cast<int>(required<int64_t>(grid["max_points"], path, "grid.max_points"));
    config.grid.probe_pct = required<double>(grid["probe_pct"], path, "grid.probe_pct");
    config.grid.probe_ps = required<double>(grid["probe_ps"], path, "grid.probe_ps");
    if (config.grid.base_points < 2 || config.grid.max_points < config.grid.base_points)
        throw InputError(path, 0, "grid point counts must satisfy 2 <= base_points <= max_points");
    return config;
}

std::string template_folder(const std::string& config_path) {
    std::string folder = (std::filesystem::path(config_path).parent_path().parent_path() / "templates").string();
    if (folder.empty() || !std::filesystem::exists(folder)) folder = "templates";
    return folder;
}

std::string write_model_file(const Config& config, const Corner& corner, const std::string& template_dir,
                             const std::string& work) {
    std::string path = (std::filesystem::path(work) / "models" / (corner.name + ".spice")).string();
    write_if_changed(path, fill_template(read_template(template_dir, "models.sp"),
                                         {{"MODELS", config.models}, {"PROCESS", corner.process}}, "models.sp"));
    return path;
}

}  // namespace stackarc
