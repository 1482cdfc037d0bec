#include "csm/sweeps.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <set>
#include <sstream>

#include "netlist/spice_reader.h"
#include "util/error.h"

namespace stackarc::csm {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::vector<std::string> split(const std::string& text) {
    std::istringstream in(text);
    std::vector<std::string> tokens;
    for (std::string token; in >> token;) tokens.push_back(token);
    return tokens;
}

std::string joined(const std::vector<std::string>& tokens) {
    std::string text;
    for (const auto& token : tokens) text += (text.empty() ? "" : " ") + token;
    return text;
}

std::string held_sources(const SweepSetup& setup, const std::map<std::string, double>& held) {
    std::string text;
    int index = 0;
    for (const auto& [net, level] : held)
        text += "Vheld" + std::to_string(index++) + " " + setup.probe.node_of(net) + " 0 " + spice_number(level) + "\n";
    return text;
}

// Every stage rail gets its source; those of `stage` carry the names that the deck reads
std::string rail_sources(const SweepSetup& setup, int stage) {
    std::string text;
    for (const auto& [port, node] : setup.probe.node) {
        bool power = port.rfind("VPWR_S", 0) == 0, ground = port.rfind("VGND_S", 0) == 0;
        if (!power && !ground) continue;
        int id = std::stoi(port.substr(6));
        std::string name = id == stage ? (power ? "Vpwr_stage" : "Vgnd_stage") : "V" + node;
        text += name + " " + node + " 0 " + (power ? spice_number(setup.corner.vdd) : "0") + "\n";
    }
    return text;
}

// A deck on the probe netlist: the fields that every such template shares, and the deck's own
Deck probe_deck(const SweepSetup& setup, const std::string& template_name, const std::string& name,
                std::map<std::string, std::string> fields) {
    fields["CELL"] = setup.cell;
    fields["MODEL_FILE"] = setup.model_file;
    fields["PROBE_NETLIST"] = setup.probe_file;
    fields["PROBE_CELL"] = setup.probe.name;
    fields["TEMP"] = spice_number(setup.corner.temp);
    fields["PORTS"] = setup.probe.instance_ports();
    fields["VDD"] = spice_number(setup.corner.vdd);
    Deck deck;
    deck.name = name;
    deck.text = fill_template(read_template(setup.template_dir, template_name), fields, template_name);
    deck.includes = {setup.model_file, setup.probe_file};
    return deck;
}

bool parse_number(const std::string& token, double& value) {
    char* end = nullptr;
    value = std::strtod(token.c_str(), &end);
    return !token.empty() && end == token.c_str() + token.size() && std::isfinite(value);
}

// Tagged lines "@TAG k v1 v2 ..." with exactly `count` numbers after the index, indexed by k
std::map<int, std::vector<double>> tagged_values(const std::vector<std::string>& lines, const std::string& tag, size_t count,
                                                 const std::string& source) {
    std::map<int, std::vector<double>> rows;
    for (const auto& line : lines) {
        auto tokens = split(line);
        if (tokens.empty() || tokens[0] != tag) continue;
        double index = 0;
        if (tokens.size() != count + 2 || !parse_number(tokens[1], index))
            throw RunError(source + ": unreadable line '" + line + "'");
        std::vector<double> values;
        for (size_t k = 2; k < tokens.size(); ++k) {
            double value = 0;
            if (!parse_number(tokens[k], value)) throw RunError(source + ": unreadable value in '" + line + "'");
            values.push_back(value);
        }
        if (!rows.emplace(static_cast<int>(index), values).second)
            throw RunError(source + ": point " + tokens[1] + " appears twice");
    }
    return rows;
}

std::vector<double> axis(int points, double vdd) {
    std::vector<double> values;
    for (int k = 0; k < points; ++k) values.push_back(vdd * k / (points - 1));
    return values;
}

void expect_on_axis(double value, double expected, const std::string& what, const std::string& source) {
    if (std::fabs(value - expected) > 1e-6) throw RunError(source + ": " + what + " " + spice_number(value) +
                                                           " V where the grid has " + spice_number(expected) + " V");
}

}  // namespace

// PROBE NETLIST
std::string ProbeNetlist::stage_power(int stage) const { return node_of("VPWR_S" + std::to_string(stage)); }
std::string ProbeNetlist::stage_ground(int stage) const { return node_of("VGND_S" + std::to_string(stage)); }

std::string ProbeNetlist::node_of(const std::string& net) const {
    auto found = node.find(net);
    if (found == node.end()) throw RunError("cell " + name + " has no net '" + net + "'");
    return found->second;
}

std::string ProbeNetlist::instance_ports() const {
    std::vector<std::string> nodes;
    for (const auto& port : ports) nodes.push_back(node_of(port));
    return joined(nodes);
}

ProbeNetlist probe_netlist(const std::string& netlist_text, const std::string& file, const logic::CellLogic& cell) {
    std::map<std::string, int> stage_of_device;
    for (const auto& stage : cell.stages)
        for (int group : stage.groups)
            for (const auto& name : cell.groups[group].names) stage_of_device[name] = stage.id;

    // CARDS OF THE CELL
    std::istringstream in(netlist_text);
    std::vector<std::pair<std::string, int>> cards;
    bool inside = false, found = false;
    std::vector<std::string> ports;
    int number = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        auto tokens = split(line);
        if (tokens.empty() || tokens[0][0] == '*') continue;
        std::string keyword = lower(tokens[0]);
        if (keyword == ".subckt") {
            inside = tokens.size() > 1 && tokens[1] == cell.cell;
            if (inside) {
                found = true;
                ports.assign(tokens.begin() + 2, tokens.end());
            }
            continue;
        }
        if (!inside) continue;
        if (keyword == ".ends") {
            inside = false;
            continue;
        }
        if (tokens[0][0] == '+') {
            if (cards.empty()) throw InputError(file, number, "continuation line with no card before it");
            cards.back().first += " " + line.substr(line.find('+') + 1);
            continue;
        }
        cards.emplace_back(line, number);
    }
    if (!found) throw InputError(file, 0, "no subcircuit " + cell.cell);
    if (ports != cell.ports) throw InputError(file, 0, "ports of " + cell.cell + " differ from the ones recognised");

    ProbeNetlist probe;
    probe.name = cell.cell + "__probe";
    probe.ports = ports;
    std::set<std::string> port_set(ports.begin(), ports.end()), internal;
    std::set<int> power_stages, ground_stages;
    std::string body;

    // DEVICES ON THEIR STAGE'S RAILS
    for (auto& [text, line] : cards) {
        auto tokens = split(text);
        char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(tokens[0][0])));
        if (kind == 'X' && tokens.size() >= 6 && netlist::is_fet_model(tokens[5])) {
            auto stage = stage_of_device.find(tokens[0]);
            if (stage == stage_of_device.end()) throw InputError(file, line, "FET " + tokens[0] + " belongs to no stage");
            for (int end : {1, 3}) {
                if (tokens[end] == cell.power) {
                    tokens[end] = "VPWR_S" + std::to_string(stage->second);
                    power_stages.insert(stage->second);
                } else if (tokens[end] == cell.ground) {
                    tokens[end] = "VGND_S" + std::to_string(stage->second);
                    ground_stages.insert(stage->second);
                }
            }
            for (int terminal = 1; terminal <= 4; ++terminal)
                if (!port_set.count(tokens[terminal]) && tokens[terminal].rfind("VPWR_S", 0) && tokens[terminal].rfind("VGND_S", 0))
                    internal.insert(tokens[terminal]);
        } else if (kind == 'C' && tokens.size() >= 4) {
            for (int terminal = 1; terminal <= 2; ++terminal)
                if (!port_set.count(tokens[terminal]) && tokens[terminal] != "0") internal.insert(tokens[terminal]);
        } else {
            throw InputError(file, line, "card of a kind the probe netlist does not copy: " + tokens[0]);
        }
        body += joined(tokens) + "\n";
    }

    // PORTS AND NODE NAMES
    for (const auto& port : ports) {
        std::string node = port;
        if (port == cell.power || port == cell.nwell) node = "vpwr";
        if (port == cell.ground || port == cell.pwell) node = "vgnd";
        probe.node[port] = node;
    }
    for (int stage : power_stages) {
        std::string port = "VPWR_S" + std::to_string(stage);
        probe.ports.push_back(port);
        probe.node[port] = "vpwr_s" + std::to_string(stage);
    }
    for (int stage : ground_stages) {
        std::string port = "VGND_S" + std::to_string(stage);
        probe.ports.push_back(port);
        probe.node[port] = "vgnd_s" + std::to_string(stage);
    }
    int index = 0;
    for (const auto& net : internal) {
        probe.ports.push_back(net);
        probe.node[net] = "n" + std::to_string(index++);
    }

    // the text names no folder, because the deck cache keys on it
    probe.text = "* probe copy of " + cell.cell + " from " + std::filesystem::path(file).filename().string() +
                 ": stage rails split, internal nets as ports\n" +
                 ".subckt " + probe.name + " " + joined(probe.ports) + "\n" + body + ".ends\n";
    return probe;
}

// STAGE CURRENT
Deck stage_dc_deck(const SweepSetup& setup, const StageRequest& request, const std::string& name) {
    if (request.points < 2) throw RunError("a stage sweep needs at least 2 points an axis");
    return probe_deck(setup, "csm_stage_dc.sp", name,
                      {{"STAGE", std::to_string(request.stage)},
                       {"RAIL_SOURCES", rail_sources(setup, request.stage)},
                       {"HELD_SOURCES", held_sources(setup, request.held)},
                       {"INPUT", setup.probe.node_of(request.input)},
                       {"OUTPUT", setup.probe.node_of(request.output)},
                       {"STEP", spice_number(setup.corner.vdd / (request.points - 1))}});
}

StageSweep read_stage_sweep(const std::vector<std::string>& lines, int points, double vdd, const std::string& source) {
    auto rows = tagged_values(lines, "@dc", 4, source);
    size_t expected = static_cast<size_t>(points) * points;
    if (rows.size() != expected)
        throw RunError(source + ": " + std::to_string(rows.size()) + " sweep points, expected " + std::to_string(expected));
    StageSweep sweep;
    sweep.vin = axis(points, vdd);
    sweep.vout = axis(points, vdd);
    sweep.pulldown.assign(points, std::vector<double>(points, 0));
    sweep.pullup = sweep.pulldown;
    for (int k = 0; k < static_cast<int>(expected); ++k) {
        auto row = rows.find(k);
        if (row == rows.end()) throw RunError(source + ": sweep point " + std::to_string(k) + " is missing");
        // the input is the inner sweep of ngspice's nested dc
        int i = k % points, j = k / points;
        const auto& values = row->second;
        expect_on_axis(values[0], sweep.vin[i], "input", source);
        expect_on_axis(values[1], sweep.vout[j], "output", source);
        sweep.pulldown[i][j] = values[2];
        sweep.pullup[i][j] = values[3];
    }
    return sweep;
}

// ONE DEVICE IN PLACE
Deck device_dc_deck(const SweepSetup& setup, const DeviceRequest& request, const std::string& name) {
    if (request.points < 2 || request.bottom_levels.empty()) throw RunError("a device sweep needs points and bottom levels");
    double vdd = setup.corner.vdd;
    bool rail_bottom = request.bottom == "VPWR" || request.bottom == "VGND";
    std::string bottom_node = rail_bottom ? (request.bottom == "VPWR" ? setup.probe.stage_power(request.stage)
                                                                       : setup.probe.stage_ground(request.stage))
                                          : setup.probe.node_of(request.bottom);

    // the stage's own rail source doubles as the bottom source when the device sits on the rail
    std::string rails;
    for (const auto& [port, node] : setup.probe.node) {
        bool power = port.rfind("VPWR_S", 0) == 0, ground = port.rfind("VGND_S", 0) == 0;
        if ((!power && !ground) || node == bottom_node) continue;
        rails += "V" + node + " " + node + " 0 " + (power ? spice_number(vdd) : "0") + "\n";
    }
    // One dc run a bottom level, written out because each run's plot hides the last one's vectors
    bool nmos = request.polarity == netlist::Polarity::nmos;
    std::ostringstream levels;
    size_t per_level = static_cast<size_t>(request.points) * request.points;
    for (size_t l = 0; l < request.bottom_levels.size(); ++l) {
        std::string level = spice_number(request.bottom_levels[l]);
        levels << "alter Vbottom dc = " << level << "\n"
               << "dc Vgate 0 " << spice_number(vdd) << " " << spice_number(vdd / (request.points - 1)) << " Vtop 0 "
               << spice_number(vdd) << " " << spice_number(vdd / (request.points - 1)) << "\n"
               << "let current = " << (nmos ? "" : "-") << "i(Vbottom)\n"
               << "let gate = v(" << setup.probe.node_of(request.gate) << ")\n"
               << "let top = v(" << setup.probe.node_of(request.top) << ")\n"
               << "let j = 0\n"
               << "while j < length(current)\n"
               << "  let a = gate[j]\n  let b = top[j]\n  let c = current[j]\n  let index = j + " << l * per_level << "\n"
               << "  echo \"@dev $&index $&a $&b " << level << " $&c\"\n"
               << "  let j = j + 1\n"
               << "end\n"
               << "destroy all\n";
    }

    return probe_deck(setup, "csm_device_dc.sp", name,
                      {{"DEVICE", request.gate + " " + request.top + " " + request.bottom},
                       {"RAIL_SOURCES", rails},
                       {"HELD_SOURCES", held_sources(setup, request.held)},
                       {"GATE", setup.probe.node_of(request.gate)},
                       {"TOP", setup.probe.node_of(request.top)},
                       {"BOTTOM", bottom_node},
                       {"LEVELS", levels.str()}});
}

std::vector<DevicePoint> read_device_sweep(const std::vector<std::string>& lines, const DeviceRequest& request,
                                           const std::string& source) {
    auto rows = tagged_values(lines, "@dev", 4, source);
    size_t per_level = static_cast<size_t>(request.points) * request.points;
    size_t expected = per_level * request.bottom_levels.size();
    if (rows.size() != expected)
        throw RunError(source + ": " + std::to_string(rows.size()) + " device points, expected " + std::to_string(expected));
    std::vector<DevicePoint> points;
    for (int k = 0; k < static_cast<int>(expected); ++k) {
        auto row = rows.find(k);
        if (row == rows.end()) throw RunError(source + ": device point " + std::to_string(k) + " is missing");
        const auto& values = row->second;
        expect_on_axis(values[2], request.bottom_levels[k / per_level], "bottom", source);
        points.push_back({values[0], values[1], values[2], values[3]});
    }
    return points;
}

// LEAKAGE OF KEPT NETS
Deck stage_leak_deck(const SweepSetup& setup, const LeakRequest& request, const std::string& name) {
    if (request.points < 2 || request.kept.empty()) throw RunError("a leakage sweep needs points and kept nets");
    double vdd = setup.corner.vdd;
    std::string sources, points;
    for (size_t k = 0; k < request.kept.size(); ++k) {
        if (request.kept[k] == request.output || request.held.count(request.kept[k]))
            throw RunError("kept net " + request.kept[k] + " of a leakage sweep is also forced otherwise");
        sources += "Vkept" + std::to_string(k) + " " + setup.probe.node_of(request.kept[k]) + " 0 0\n";
    }
    for (int p = 0; p < request.points; ++p) {
        std::string level = spice_number(vdd * p / (request.points - 1));
        points += "alter Vout dc = " + level + "\n";
        std::string values;
        for (size_t k = 0; k < request.kept.size(); ++k) {
            points += "alter Vkept" + std::to_string(k) + " dc = " + level + "\n";
            values += " $&c" + std::to_string(k);
        }
        points += "op\n";
        for (size_t k = 0; k < request.kept.size(); ++k)
            points += "let c" + std::to_string(k) + " = -i(Vkept" + std::to_string(k) + ")\n";
        points += "echo \"@leak " + std::to_string(p) + " " + level + values + "\"\ndestroy all\n";
    }
    return probe_deck(setup, "csm_stage_leak.sp", name,
                      {{"STAGE", std::to_string(request.stage)},
                       {"RAIL_SOURCES", rail_sources(setup, -1)},
                       {"HELD_SOURCES", held_sources(setup, request.held)},
                       {"OUTPUT", setup.probe.node_of(request.output)},
                       {"KEPT_SOURCES", sources},
                       {"POINTS", points}});
}

LeakSweep read_leak_sweep(const std::vector<std::string>& lines, int points, double vdd, size_t kept,
                          const std::string& source) {
    auto rows = tagged_values(lines, "@leak", kept + 1, source);
    if (rows.size() != static_cast<size_t>(points))
        throw RunError(source + ": " + std::to_string(rows.size()) + " leakage points, expected " + std::to_string(points));
    LeakSweep sweep;
    sweep.volts = axis(points, vdd);
    sweep.current.assign(kept, std::vector<double>(points, 0));
    for (int p = 0; p < points; ++p) {
        auto row = rows.find(p);
        if (row == rows.end()) throw RunError(source + ": leakage point " + std::to_string(p) + " is missing");
        expect_on_axis(row->second[0], sweep.volts[p], "level", source);
        for (size_t k = 0; k < kept; ++k) sweep.current[k][p] = row->second[1 + k];
    }
    return sweep;
}

// SMALL-SIGNAL CAPACITANCE
// The grid is written out point by point, because every ac run makes a plot that must be destroyed
// before the next, and loop variables of the control language would go with it. Each point takes
// one ac run a node of the list, with that node's source at 1 and the others at 0.
Deck stage_ac_deck(const SweepSetup& setup, const AcRequest& request, const std::string& name) {
    if (request.points < 2) throw RunError("a capacitance grid needs at least 2 points an axis");
    double vdd = setup.corner.vdd;
    std::string omega = spice_number(2 * M_PI * request.frequency);
    std::string frequency = spice_number(request.frequency);

    // one source a node: Vin and Vout force theirs, Vkept<k> reaches a kept net through 1 mF, or
    // forces it when the kept nets take the axis
    std::vector<std::string> sources{"Vin", "Vout"}, axis_sources{"Vout"};
    std::string kept;
    if (request.kept_on_axis && request.kept.empty()) throw RunError("a capacitance grid on its kept nets needs kept nets");
    if (request.kept_on_axis) axis_sources.clear();
    for (size_t k = 0; k < request.kept.size(); ++k) {
        const std::string& net = request.kept[k];
        if (net == request.input || net == request.output || request.held.count(net))
            throw RunError("kept net " + net + " of a capacitance grid is also forced");
        std::string source = "Vkept" + std::to_string(k);
        if (request.kept_on_axis) {
            kept += source + " " + setup.probe.node_of(net) + " 0 dc 0 ac 0\n";
            axis_sources.push_back(source);
        } else {
            kept += source + " kept" + std::to_string(k) + " 0 dc 0 ac 0\nCkept" + std::to_string(k) + " kept" +
                    std::to_string(k) + " " + setup.probe.node_of(net) + " 1m\n";
        }
        sources.push_back(source);
    }
    if (!kept.empty() && !request.kept_on_axis)
        kept = "* Kept inner nets float at DC and are driven at AC through 1 mF. A 1 F capacitor left about\n"
               "* 0.2 fF of roundoff in their own entries.\n" + kept;

    // switching gates beside the input: a held one keeps its level, another floats at DC
    std::map<std::string, double> held = request.held;
    std::string gates;
    for (size_t g = 0; g < request.gates.size(); ++g) {
        const std::string& net = request.gates[g];
        if (net == request.input || net == request.output ||
            std::find(request.kept.begin(), request.kept.end(), net) != request.kept.end())
            throw RunError("gate " + net + " of a capacitance grid is also the input, the output or a kept net");
        std::string source = "Vgate" + std::to_string(g);
        auto level = held.find(net);
        if (level != held.end()) {
            gates += source + " " + setup.probe.node_of(net) + " 0 dc " + spice_number(level->second) + " ac 0\n";
            held.erase(level);
        } else {
            gates += source + " gate" + std::to_string(g) + " 0 dc 0 ac 0\nCgate" + std::to_string(g) + " gate" +
                     std::to_string(g) + " " + setup.probe.node_of(net) + " 1m\n";
        }
        sources.push_back(source);
    }
    if (!gates.empty())
        gates = "* Switching gates beside the input, each excited on its own. A free one followed the input\n"
                "* through the stage that drives it.\n" + gates;

    std::ostringstream points;
    if (request.kept_on_axis) points << "alter Vout dc = " << spice_number(request.output_level) << "\n";
    int k = 0;
    for (int j = 0; j < request.points; ++j) {
        for (int i = 0; i < request.points; ++i, ++k) {
            double vin = vdd * i / (request.points - 1), vout = vdd * j / (request.points - 1);
            points << "alter Vin dc = " << spice_number(vin) << "\n";
            for (const auto& source : axis_sources) points << "alter " << source << " dc = " << spice_number(vout) << "\n";
            for (size_t excited = 0; excited < sources.size(); ++excited) {
                for (size_t s = 0; s < sources.size(); ++s)
                    points << "alter " << sources[s] << " acmag = " << (s == excited ? 1 : 0) << "\n";
                points << "ac lin 1 " << frequency << " " << frequency << "\n";
                std::string values;
                for (size_t s = 0; s < sources.size(); ++s) {
                    points << "let c" << s << " = imag(-i(" << sources[s] << "))/" << omega << "\n";
                    values += " $&c" + std::to_string(s);
                }
                points << "echo \"@ac" << excited << " " << k << " " << spice_number(vin) << " " << spice_number(vout)
                       << values << "\"\n"
                       << "destroy all\n";
            }
        }
    }
    std::string next;
    if (!request.next_output.empty())
        next = "* The next stage's output floats at DC and sits at AC ground through a large capacitor.\n"
               "Cnext " + setup.probe.node_of(request.next_output) + " 0 1\n";

    return probe_deck(setup, "csm_stage_ac.sp", name,
                      {{"STAGE", std::to_string(request.stage)},
                       {"RAIL_SOURCES", rail_sources(setup, -1)},
                       {"HELD_SOURCES", held_sources(setup, held)},
                       {"INPUT", setup.probe.node_of(request.input)},
                       {"OUTPUT", setup.probe.node_of(request.output)},
                       {"NEXT", next + kept + gates},
                       {"POINTS", points.str()}});
}

CapacitanceGrid read_capacitance_grid(const std::vector<std::string>& lines, int points, double vdd,
                                      const std::vector<std::string>& nodes, const std::string& source) {
    if (nodes.size() < 2) throw RunError(source + ": a capacitance grid needs the input and the output");
    size_t count = nodes.size();
    size_t expected = static_cast<size_t>(points) * points;
    CapacitanceGrid grid;
    grid.vin = axis(points, vdd);
    grid.vout = axis(points, vdd);
    grid.nodes = nodes;
    grid.values.assign(count, std::vector<std::vector<std::vector<double>>>(
                                  count, std::vector<std::vector<double>>(points, std::vector<double>(points, 0))));
    for (size_t b = 0; b < count; ++b) {
        std::string tag = "@ac" + std::to_string(b);
        auto rows = tagged_values(lines, tag, count + 2, source);
        if (rows.size() != expected)
            throw RunError(source + ": " + std::to_string(rows.size()) + " capacitance points with " + nodes[b] +
                           " excited, expected " + std::to_string(expected));
        for (int k = 0; k < static_cast<int>(expected); ++k) {
            auto row = rows.find(k);
            if (row == rows.end()) throw RunError(source + ": capacitance point " + std::to_string(k) + " is missing");
            int i = k % points, j = k / points;
            expect_on_axis(row->second[0], grid.vin[i], "input", source);
            expect_on_axis(row->second[1], grid.vout[j], "output", source);
            for (size_t a = 0; a < count; ++a) grid.values[a][b][i][j] = row->second[2 + a];
        }
    }
    // a tag for a node the list does not have means the deck was made for other nodes
    for (const auto& line : lines) {
        auto tokens = split(line);
        if (tokens.empty() || tokens[0].rfind("@ac", 0) != 0) continue;
        double index = 0;
        if (!parse_number(tokens[0].substr(3), index) || index < 0 || index >= static_cast<double>(count))
            throw RunError(source + ": line '" + line + "' excites a node the grid does not have");
    }
    return grid;
}

std::vector<std::vector<double>> CapacitanceGrid::entry(const std::string& node, const std::string& from) const {
    auto a = std::find(nodes.begin(), nodes.end(), node), b = std::find(nodes.begin(), nodes.end(), from);
    if (a == nodes.end() || b == nodes.end())
        throw RunError("capacitance grid has no entry for " + node + " from " + from);
    return values[static_cast<size_t>(a - nodes.begin())][static_cast<size_t>(b - nodes.begin())];
}

}  // namespace stackarc::csm
