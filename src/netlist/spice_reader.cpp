#include "netlist/spice_reader.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "util/error.h"

namespace stackarc::netlist {

namespace {

struct Card {
    std::string text;
    int line = 0;
};

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string trim(const std::string& text) {
    size_t begin = text.find_first_not_of(" \t\r\n");
    if (begin == std::string::npos) return "";
    size_t end = text.find_last_not_of(" \t\r\n");
    return text.substr(begin, end - begin + 1);
}

// An inline comment starts with ';' or '$' after white space; '#' stays because Magic uses it in net names
std::string strip_inline_comment(const std::string& line) {
    for (size_t i = 0; i < line.size(); ++i) {
        if (line[i] != ';' && line[i] != '$') continue;
        if (i == 0 || line[i - 1] == ' ' || line[i - 1] == '\t') return line.substr(0, i);
    }
    return line;
}

std::vector<Card> read_cards(const std::string& text, const std::string& file) {
    std::vector<Card> cards;
    std::istringstream in(text);
    std::string raw;
    int number = 0;
    while (std::getline(in, raw)) {
        ++number;
        std::string line = trim(raw);
        if (line.empty() || line[0] == '*') continue;
        line = trim(strip_inline_comment(line));
        if (line.empty()) continue;

        if (line[0] == '+') {
            if (cards.empty()) throw InputError(file, number, "continuation line with no card before it");
            cards.back().text += " " + line.substr(1);
            continue;
        }
        cards.push_back({line, number});
    }
    return cards;
}

// Splits on white space and joins "w = 1" into "w=1"
std::vector<std::string> tokens_of(const std::string& text) {
    std::vector<std::string> raw;
    std::istringstream in(text);
    std::string token;
    while (in >> token) raw.push_back(token);

    std::vector<std::string> joined;
    for (size_t i = 0; i < raw.size(); ++i) {
        bool glue = !joined.empty() && (raw[i][0] == '=' || joined.back().back() == '=');
        if (glue) joined.back() += raw[i];
        else joined.push_back(raw[i]);
    }
    return joined;
}

Polarity polarity_of(const std::string& model) {
    return lower(model).rfind("sky130_fd_pr__pfet", 0) == 0 ? Polarity::pmos : Polarity::nmos;
}

double number_or_throw(const std::string& value, const std::string& what, const std::string& file, int line) {
    try {
        return parse_spice_number(value);
    } catch (const std::invalid_argument&) {
        throw InputError(file, line, "cannot read " + what + " '" + value + "'");
    }
}

Transistor read_transistor(const Card& card, const std::vector<std::string>& tokens, const std::string& file) {
    size_t first_parameter = tokens.size();
    for (size_t i = 1; i < tokens.size(); ++i) {
        if (tokens[i].find('=') != std::string::npos) {
            first_parameter = i;
            break;
        }
    }
    if (first_parameter < 3) throw InputError(file, card.line, "cannot parse instance '" + card.text + "'");
    std::string model = tokens[first_parameter - 1];
    size_t nodes = first_parameter - 2;

    if (!is_fet_model(model))
        throw InputError(file, card.line, "unknown device model '" + model + "' (not a sky130_fd_pr FET)");
    if (nodes != 4)
        throw InputError(file, card.line,
                         "FET " + tokens[0] + " has " + std::to_string(nodes) + " nodes, expected drain gate source bulk");

    Transistor fet;
    fet.name = tokens[0];
    fet.model = model;
    fet.polarity = polarity_of(model);
    fet.drain = tokens[1];
    fet.gate = tokens[2];
    fet.source = tokens[3];
    fet.bulk = tokens[4];
    fet.line = card.line;

    bool has_width = false, has_length = false;
    for (size_t i = first_parameter; i < tokens.size(); ++i) {
        size_t equals = tokens[i].find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == tokens[i].size())
            throw InputError(file, card.line, "cannot parse parameter '" + tokens[i] + "'");
        std::string key = lower(tokens[i].substr(0, equals));
        std::string value = tokens[i].substr(equals + 1);
        if (key == "w") {
            fet.width = number_or_throw(value, "width", file, card.line);
            has_width = true;
        } else if (key == "l") {
            fet.length = number_or_throw(value, "length", file, card.line);
            has_length = true;
        } else if (key == "m") {
            double multiplier = number_or_throw(value, "multiplier", file, card.line);
            if (multiplier < 1 || multiplier != std::floor(multiplier))
                throw InputError(file, card.line, "multiplier must be a positive integer, got '" + value + "'");
            fet.multiplier = static_cast<int>(multiplier);
        } else {
            number_or_throw(value, "parameter " + key, file, card.line);
        }
    }
    if (!has_width || !has_length) throw InputError(file, card.line, "FET " + fet.name + " lacks w or l");
    if (fet.width <= 0 || fet.length <= 0)
        throw InputError(file, card.line, "FET " + fet.name + " has a width or length that is not positive");
    return fet;
}

Capacitor read_capacitor(const Card& card, const std::vector<std::string>& tokens, const std::string& file) {
    if (tokens.size() < 4) throw InputError(file, card.line, "cannot parse capacitor '" + card.text + "'");
    Capacitor capacitor;
    capacitor.name = tokens[0];
    capacitor.first = tokens[1];
    capacitor.second = tokens[2];
    capacitor.value = number_or_throw(tokens[3], "capacitance", file, card.line);
    capacitor.line = card.line;
    if (capacitor.value < 0) throw InputError(file, card.line, "negative capacitance '" + tokens[3] + "'");
    for (size_t i = 4; i < tokens.size(); ++i)
        if (tokens[i].find('=') == std::string::npos)
            throw InputError(file, card.line, "cannot parse capacitor '" + card.text + "'");
    return capacitor;
}

}  // namespace

bool is_fet_model(const std::string& model) {
    static const std::set<std::string> models = {
        "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
        "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_lvt"};
    return models.count(lower(model)) > 0;
}

double parse_spice_number(const std::string& text) {
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw std::invalid_argument("not a number: " + text);
    }
    if (!std::isfinite(value)) throw std::invalid_argument("not a number: " + text);

    std::string suffix = lower(text.substr(used));
    if (suffix.empty()) return value;
    if (!std::all_of(suffix.begin(), suffix.end(), [](unsigned char c) { return std::isalpha(c); }))
        throw std::invalid_argument("not a number: " + text);

    // SPICE ignores letters after the scale, so 1pF is 1p
    if (suffix.rfind("meg", 0) == 0) return value * 1e6;
    if (suffix.rfind("mil", 0) == 0) return value * 25.4e-6;
    switch (suffix[0]) {
    case 't': return value * 1e12;
    case 'g': return value * 1e9;
    case 'k': return value * 1e3;
    case 'm': return value * 1e-3;
    case 'u': return value * 1e-6;
    case 'n': return value * 1e-9;
    case 'p': return value * 1e-12;
    case 'f': return value * 1e-15;
    case 'a': return value * 1e-18;
    default: throw std::invalid_argument("unknown scale in " + text);
    }
}

Subcircuit read_subcircuit(const std::string& path, const std::string& cell) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw InputError(path, 0, "cannot open netlist");
    std::ostringstream buffer;
    buffer << in.rdbuf();
    return parse_subcircuit(buffer.str(), path, cell);
}

Subcircuit parse_subcircuit(const std::string& text, const std::string& file, const std::string& cell) {
    std::vector<Card> cards = read_cards(text, file);

    // FIND THE SUBCIRCUIT
    size_t start = cards.size();
    for (size_t i = 0; i < cards.size(); ++i) {
        auto tokens = tokens_of(cards[i].text);
        if (tokens.size() >= 2 && lower(tokens[0]) == ".subckt" && tokens[1] == cell) {
            start = i;
            break;
        }
    }
    if (start == cards.size()) throw InputError(file, 0, "no subcircuit '" + cell + "' in the netlist");

    Subcircuit subcircuit;
    subcircuit.name = cell;
    subcircuit.file = file;
    subcircuit.line = cards[start].line;
    std::set<std::string> seen_ports;
    auto header = tokens_of(cards[start].text);
    for (size_t i = 2; i < header.size(); ++i) {
        if (header[i].find('=') != std::string::npos) break;
        if (!seen_ports.insert(header[i]).second)
            throw InputError(file, subcircuit.line, "port '" + header[i] + "' is listed twice");
        subcircuit.ports.push_back(header[i]);
    }

    // CARDS
    bool ended = false;
    for (size_t i = start + 1; i < cards.size() && !ended; ++i) {
        const Card& card = cards[i];
        auto tokens = tokens_of(card.text);
        char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(tokens[0][0])));
        if (kind == '.') {
            std::string control = lower(tokens[0]);
            if (control == ".ends") ended = true;
            else if (control == ".subckt") throw InputError(file, card.line, "nested .subckt inside '" + cell + "'");
            else throw InputError(file, card.line, "unsupported control card '" + tokens[0] + "' inside a subcircuit");
        } else if (kind == 'x') {
            subcircuit.transistors.push_back(read_transistor(card, tokens, file));
        } else if (kind == 'c') {
            subcircuit.capacitors.push_back(read_capacitor(card, tokens, file));
        } else {
            throw InputError(file, card.line, "cannot parse '" + card.text + "' (only FET instances and capacitors are read)");
        }
    }
    if (!ended) {
        int last = cards.empty() ? 0 : cards.back().line;
        throw InputError(file, last,
                         "subcircuit '" + cell + "' from line " + std::to_string(subcircuit.line) +
                             " has no .ends (truncated file)");
    }

    // PORT USE
    std::set<std::string> touched;
    for (const auto& fet : subcircuit.transistors) touched.insert({fet.drain, fet.gate, fet.source, fet.bulk});
    for (const auto& port : subcircuit.ports)
        if (!touched.count(port))
            throw InputError(file, subcircuit.line, "port '" + port + "' of '" + cell + "' touches no transistor");
    return subcircuit;
}

}  // namespace stackarc::netlist
