#include "liberty/arc_check.h"

#include <cctype>
#include <sstream>
#include <tuple>
#include <vector>

#include <nlohmann/json.hpp>

#include "logic/expression.h"
#include "timing/words.h"
#include "util/error.h"
#include "util/files.h"

namespace stackarc::liberty {

using nlohmann::json;

std::string Arc::pending_key() const {
    std::string key = "arcs:" + cell + "/" + related_pin + "->" + pin + "/" + timing_type + "/" + timing_sense;
    return when.empty() ? key : key + "/" + when;
}

bool Arc::operator<(const Arc& other) const {
    return std::tie(cell, related_pin, pin, timing_type, timing_sense, when) <
           std::tie(other.cell, other.related_pin, other.pin, other.timing_type, other.timing_sense, other.when);
}

namespace {

std::vector<std::string> words(const std::string& text) {
    std::istringstream in(text);
    std::vector<std::string> result;
    for (std::string word; in >> word;) result.push_back(word);
    return result;
}

std::string without_blanks(const std::string& text) {
    std::string result;
    for (char c : text)
        if (!std::isspace(static_cast<unsigned char>(c))) result += c;
    return result;
}

const LibertyGroup& only_library(const LibertyGroup& root, const std::string& source) {
    auto libraries = root.children("library");
    if (libraries.size() != 1)
        throw InputError(source, 0, "holds " + std::to_string(libraries.size()) + " library groups, not one");
    return *libraries.front();
}

}  // namespace

// LIBRARIES

LibraryArcs library_arcs(const LibertyGroup& root, const std::string& source) {
    LibraryArcs result;
    for (const LibertyGroup* cell : only_library(root, source).children("cell")) {
        if (cell->args.empty()) throw InputError(source, cell->line, "cell group without a name");
        auto& arcs = result[cell->args.front()];
        for (const LibertyGroup* pin : cell->children("pin")) {
            for (const LibertyGroup* timing : pin->children("timing")) {
                const std::string* related = timing->attribute("related_pin");
                if (!related || words(*related).empty())
                    throw InputError(source, timing->line, "timing group without related_pin");
                const std::string* type = timing->attribute("timing_type");
                const std::string* sense = timing->attribute("timing_sense");
                const std::string* when = timing->attribute("when");
                for (const auto& pin_name : pin->args)
                    for (const auto& related_pin : words(*related))
                        arcs.insert({cell->args.front(), related_pin, pin_name, type ? *type : name(TimingType::combinational),
                                     sense ? *sense : "", when ? without_blanks(*when) : ""});
            }
        }
    }
    return result;
}

std::string library_corner(const LibertyGroup& root, const std::string& source) {
    const LibertyGroup& library = only_library(root, source);
    if (const std::string* name = library.attribute("default_operating_conditions")) return *name;
    auto conditions = library.children("operating_conditions");
    if (conditions.size() == 1 && !conditions.front()->args.empty()) return conditions.front()->args.front();
    throw InputError(source, library.line, "names no default_operating_conditions, so its corner is unknown");
}

// DISCOVERED ARCS

DiscoveredCell read_discovered_text(const std::string& text, const std::string& source) {
    json document;
    try {
        document = json::parse(text);
    } catch (const json::parse_error& error) {
        throw InputError(source, 0, std::string("not valid JSON: ") + error.what());
    }

    auto text_of = [&](const json& object, const char* key, const std::string& where) {
        if (!object.is_object() || !object.contains(key) || !object.at(key).is_string() ||
            object.at(key).get<std::string>().empty())
            throw InputError(source, 0, where + ": missing or empty '" + key + "'");
        return object.at(key).get<std::string>();
    };

    DiscoveredCell result;
    result.cell = text_of(document, "cell", "top level");
    if (!document.contains("arcs") || !document.at("arcs").is_array())
        throw InputError(source, 0, "missing list 'arcs'");

    const json& arcs = document.at("arcs");
    for (size_t n = 0; n < arcs.size(); ++n) {
        std::string where = "arc " + std::to_string(n);
        Arc arc{result.cell, text_of(arcs[n], "related_pin", where), text_of(arcs[n], "pin", where),
                text_of(arcs[n], "timing_type", where), "", ""};
        const json& states = arcs[n].contains("states") ? arcs[n].at("states") : json();
        if (!states.is_array() || states.empty()) throw InputError(source, 0, where + ": missing or empty 'states'");

        // a pair with several states is written once per state with its `when`, and once per sense without
        for (size_t k = 0; k < states.size(); ++k) {
            std::string state = where + " state " + std::to_string(k);
            arc.timing_sense = text_of(states[k], "timing_sense", state);
            arc.when.clear();
            result.arcs.insert(arc);
            if (states.size() > 1) {
                arc.when = without_blanks(text_of(states[k], "when", state));
                if (!result.arcs.insert(arc).second) throw InputError(source, 0, state + ": 'when' repeats an earlier state");
            }
        }
    }
    return result;
}

DiscoveredCell read_discovered_file(const std::string& path) { return read_discovered_text(read_text(path), path); }

// PENDING LIST

PendingList read_pending_text(const std::string& text, const std::string& source) {
    PendingList result;
    std::istringstream in(text);
    int number = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        for (unsigned char c : line)
            if ((c < 0x20 && c != '\t') || c == 0x7f) throw InputError(source, number, "control character in row");

        auto fields = words(line);
        if (fields.empty() || fields.front().front() == '#') continue;
        const std::string& key = fields.front();
        size_t colon = key.find(':');
        if (colon == 0 || colon == std::string::npos || colon + 1 == key.size())
            throw InputError(source, number, "key '" + key + "' is not of the form kind:name");
        if (fields.size() < 2) throw InputError(source, number, "row '" + key + "' gives no reason");

        // An arc row must spell out cell, pins, type and sense, or it would silently name nothing.
        if (key.rfind("arcs:", 0) == 0 && key.find('*') == std::string::npos) {
            std::vector<std::string> parts;
            std::istringstream name(key.substr(5));
            for (std::string part; std::getline(name, part, '/');) parts.push_back(part);
            bool sized = parts.size() == 4 || (parts.size() == 5 && !parts[4].empty());
            size_t arrow = sized ? parts[1].find("->") : std::string::npos;
            bool complete = arrow != std::string::npos && arrow > 0 && arrow + 2 < parts[1].size() &&
                            !parts[0].empty() && !parts[2].empty() && !parts[3].empty() && key.back() != '/';
            if (!complete)
                throw InputError(source, number,
                                 "arc row '" + key + "' is not arcs:CELL/RELATED_PIN->PIN/TIMING_TYPE/TIMING_SENSE[/WHEN]");
            if (parts.size() == 5) {
                try {
                    logic::parse_expression(parts[4]);
                } catch (const logic::ExpressionError& error) {
                    throw InputError(source, number, "arc row '" + key + "' has a garbled condition: " + error.what());
                }
            }
        }
        result.keys.insert(key);
    }
    return result;
}

PendingList read_pending_file(const std::string& path) { return read_pending_text(read_text(path), path); }

// CHECK

int check_arcs(const CheckArcsOptions& options, std::ostream& report) {
    LibertyGroup written_root = read_liberty_file(options.lib);
    LibraryArcs written = library_arcs(written_root, options.lib);
    std::string corner = library_corner(written_root, options.lib);
    LibraryArcs kit = library_arcs(read_liberty_file(options.kit_lib), options.kit_lib);
    PendingList pending = read_pending_file(options.pending);

    std::vector<DiscoveredCell> cells;
    std::set<std::string> names;
    for (const auto& path : options.arcs) {
        cells.push_back(read_discovered_file(path));
        if (!names.insert(cells.back().cell).second)
            throw InputError(path, 0, "cell " + cells.back().cell + " has a second arcs.json");
        if (!kit.count(cells.back().cell))
            throw InputError(options.kit_lib, 0, "has no cell " + cells.back().cell);
    }

    enum Origin { kDiscovered = 1, kKit = 2 };
    int origin_count[4] = {0, 0, 0, 0};
    int written_arcs = 0, pending_arcs = 0, missing_arcs = 0, pending_cells = 0, missing_cells = 0;
    for (const auto& cell : cells) {
        auto written_cell = written.find(cell.cell);
        if (written_cell == written.end()) {
            std::string key = "stackarc:liberty:" + cell.cell + "/" + corner + "/present";
            if (pending.names(key)) {
                ++pending_cells;
            } else {
                report << "missing cell: " << cell.cell << " (not in " << options.lib << ", and no row " << key << ")\n";
                ++missing_cells;
            }
            continue;
        }

        std::map<Arc, int> required;
        for (const auto& arc : cell.arcs) required[arc] |= kDiscovered;
        for (const auto& arc : kit.at(cell.cell)) required[arc] |= kKit;
        for (const auto& [arc, origin] : required) {
            ++origin_count[origin];
            if (written_cell->second.count(arc)) {
                ++written_arcs;
            } else if (pending.names(arc.pending_key())) {
                ++pending_arcs;
            } else {
                const char* from = origin == (kDiscovered | kKit) ? "both" : origin == kDiscovered ? "discovered" : "kit";
                report << "missing arc: " << arc.cell << " " << arc.related_pin << " -> " << arc.pin << " "
                       << arc.timing_type << " " << arc.timing_sense;
                if (!arc.when.empty()) report << " when " << arc.when;
                report << " (from: " << from << ")\n";
                ++missing_arcs;
            }
        }
    }

    int arcs = origin_count[kDiscovered] + origin_count[kKit] + origin_count[kDiscovered | kKit];
    report << "check-arcs: " << cells.size() << " cells (" << pending_cells << " pending, " << missing_cells
           << " missing), " << arcs << " arcs (" << origin_count[kDiscovered | kKit] << " from both, "
           << origin_count[kDiscovered] << " discovered only, " << origin_count[kKit] << " kit only): " << written_arcs
           << " written, " << pending_arcs << " pending, " << missing_arcs << " missing\n";
    int missing = missing_arcs + missing_cells;
    return missing ? 1 : 0;
}

}  // namespace stackarc::liberty
