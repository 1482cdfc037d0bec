#pragma once

#include <string>
#include <vector>

namespace stackarc::netlist {

enum class Polarity { nmos, pmos };

struct Transistor {
    std::string name;
    std::string model;
    Polarity polarity = Polarity::nmos;
    std::string drain, gate, source, bulk;
    double width = 0;   // um, as written by Magic
    double length = 0;  // um
    int multiplier = 1;
    int line = 0;
};

struct Capacitor {
    std::string name;
    std::string first, second;
    double value = 0;  // F
    int line = 0;
};

struct Subcircuit {
    std::string name;
    std::string file;
    int line = 0;  // of the .subckt card
    std::vector<std::string> ports;
    std::vector<Transistor> transistors;
    std::vector<Capacitor> capacitors;
};

// Both throw InputError naming the file and line of the offending card
Subcircuit read_subcircuit(const std::string& path, const std::string& cell);
Subcircuit parse_subcircuit(const std::string& text, const std::string& file, const std::string& cell);

// SPICE value with an optional scale suffix (0.04347f, 1meg, 2.5u); throws std::invalid_argument
double parse_spice_number(const std::string& text);

bool is_fet_model(const std::string& model);

}  // namespace stackarc::netlist
