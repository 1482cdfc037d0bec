#include "nldm/characterise_decks.h"

#include <algorithm>

#include "spice/thresholds.h"
#include "util/error.h"

namespace stackarc {

namespace {

double full_ramp_ns(double slew_ns) { return slew_ns / kSlewToRamp; }

// Fields of a charge deck: one pin ramped up and back down, each long after the other has settled
std::map<std::string, std::string> charge_deck_fields(const CellSetup& setup, const std::map<std::string, int>& levels,
                                                      double slew_ns) {
    double ramp = full_ramp_ns(slew_ns) * 1e-9;
    double rise = 0.1e-9, fall = rise + ramp + 5e-9, stop = fall + ramp + 5e-9;
    double step = max_step_s(0.05);
    return {{"CELL", setup.cell},
            {"MODEL_FILE", setup.model_file},
            {"NETLIST", setup.netlist},
            {"TEMP", spice_number(setup.corner.temp)},
            {"PORTS", port_list(setup)},
            {"VDD", spice_number(setup.corner.vdd)},
            {"T_RISE", spice_number(rise)},
            {"T_RISE_END", spice_number(rise + ramp)},
            {"T_FALL", spice_number(fall)},
            {"T_FALL_END", spice_number(fall + ramp)},
            {"SIDE_SOURCES", side_sources(setup, levels)},
            {"TSTEP", spice_number(step)},
            {"TSTOP", spice_number(stop)},
            {"TMAX", spice_number(step)}};
}

// Fields of a table or disable deck that ramps the related pin with the side inputs held
std::map<std::string, std::string> ramp_deck_fields(const CellSetup& setup, const StateEdgeTable& table) {
    const double vdd = setup.corner.vdd;
    bool input_rises = table.input_edge == RiseFall::rise;
    std::map<std::string, std::string> fields = input_ramp_fields();
    fields.insert({{"CELL", setup.cell},
                   {"ARC", table.label},
                   {"MODEL_FILE", setup.model_file},
                   {"NETLIST", setup.netlist},
                   {"TEMP", spice_number(setup.corner.temp)},
                   {"PORTS", port_list(setup)},
                   {"VDD", spice_number(vdd)},
                   {"INPUT", table.related_pin},
                   {"V_START", input_rises ? "0" : spice_number(vdd)},
                   {"V_END", input_rises ? spice_number(vdd) : "0"},
                   {"SIDE_SOURCES", side_sources(setup, table.side)},
                   {"OUTPUT", table.pin}});
    return fields;
}

}  // namespace

bool is_disable(const StateEdgeTable& table) { return table.timing_type == TimingType::three_state_disable; }

double expected_transition_ns(const Estimate& fast, const Estimate& slow, double slew_ns, double load_pf, double fastest_ns,
                              double slowest_ns) {
    double share = std::clamp((slew_ns - fastest_ns) / (slowest_ns - fastest_ns), 0.0, 1.0);
    return fast.at(load_pf) + share * (slow.at(load_pf) - fast.at(load_pf));
}

// STOP TIMES
double stop_ns(double slew_ns, double load_pf, const Estimate& estimate) {
    return kRampStartNs + full_ramp_ns(slew_ns) + 2.5 * estimate.at(load_pf) + 0.1;
}

// The held output releases within a few hundred ps of the input's end at every load
double disable_stop_ns(double slew_ns) { return kRampStartNs + full_ramp_ns(slew_ns) + 0.5; }

// TABLE DECKS
Deck table_deck(const CellSetup& setup, const StateEdgeTable& table, const std::vector<std::vector<double>>& points,
                const std::string& name) {
    const double vdd = setup.corner.vdd;
    bool input_rises = table.input_edge == RiseFall::rise;
    bool output_rises = table.output_edge == RiseFall::rise;
    std::string point_template = read_template(setup.template_dir, "table_point.sp");

    std::string lines;
    for (size_t k = 0; k < points.size(); ++k) {
        double slew = points[k][0], load = points[k][1], stop = points[k][2];
        double transition_guess = points[k].size() > 3 ? points[k][3] : 0.05;
        double step = max_step_s(transition_guess);
        auto fields = edge_measure_fields(table.pin, input_rises, output_rises, vdd);
        fields.insert({{"SLEW", spice_number(slew * 1e-9)},
                       {"LOAD", spice_number(placed_load_pf(setup, table.pin, load) * 1e-12)},
                       {"TSTEP", spice_number(step)},
                       {"TSTOP", spice_number(stop * 1e-9)},
                       {"T_SETTLED", spice_number(stop * 0.999e-9)},
                       {"TMAX", spice_number(step)},
                       {"INPUT", table.related_pin},
                       {"ID", std::to_string(k)}});
        lines += fill_template(point_template, fields, "table_point.sp");
    }

    auto fields = ramp_deck_fields(setup, table);
    fields["OUTPUT_START"] =
        table.output_start_v < 0 ? "" : ".ic v(" + table.pin + ")=" + spice_number(table.output_start_v);
    fields["POINTS"] = lines;
    Deck deck;
    deck.name = name;
    deck.text = fill_template(read_template(setup.template_dir, "table.sp"), fields, "table.sp");
    deck.includes = {setup.model_file, setup.netlist};
    return deck;
}

double placed_load_pf(const CellSetup& setup, const std::string& pin, double load_pf) {
    auto own = setup.own_capacitance_pf.find(pin);
    double placed = load_pf - (own == setup.own_capacitance_pf.end() ? 0.0 : own->second);
    if (!(placed > 0))
        throw RunError("load index " + spice_number(load_pf) + " pF of " + pin + " is not above the pin's own capacitance");
    return placed;
}

Deck disable_deck(const CellSetup& setup, const StateEdgeTable& table, const std::vector<std::vector<double>>& points,
                  const std::string& name) {
    const double vdd = setup.corner.vdd;
    std::string point_template = read_template(setup.template_dir, "disable_point.sp");
    std::string lines;
    for (size_t k = 0; k < points.size(); ++k) {
        double slew = points[k][0], stop = points[k][2];
        double step = std::clamp(slew * 1e-9 / 20.0, 0.5e-12, 1e-12);
        lines += fill_template(point_template,
                               {{"SLEW", spice_number(slew * 1e-9)},
                                {"TSTEP", spice_number(step)},
                                {"TSTOP", spice_number(stop * 1e-9)},
                                {"TMAX", spice_number(step)},
                                {"T_BEFORE", spice_number(kRampStartS * 0.95)},
                                {"T_SETTLED", spice_number(stop * 0.999e-9)},
                                {"INPUT", table.related_pin},
                                {"INPUT_EDGE", stackarc::name(table.input_edge)},
                                {"V_HALF", spice_number(vdd * kDelayShare)},
                                {"ID", std::to_string(k)}},
                               "disable_point.sp");
    }
    auto fields = ramp_deck_fields(setup, table);
    fields["V_HOLD"] = spice_number(kHeldOutputShare * vdd);
    fields["POINTS"] = lines;
    Deck deck;
    deck.name = name;
    deck.text = fill_template(read_template(setup.template_dir, "disable.sp"), fields, "disable.sp");
    deck.includes = {setup.model_file, setup.netlist};
    return deck;
}

// CHARGE DECKS
Deck off_capacitance_deck(const CellSetup& setup, const std::string& output, const std::map<std::string, int>& levels,
                          double slew_ns) {
    auto fields = charge_deck_fields(setup, levels, slew_ns);
    fields["OUTPUT"] = output;
    Deck deck;
    deck.name = "off_capacitance_" + output;
    deck.text = fill_template(read_template(setup.template_dir, "off_capacitance.sp"), fields, "off_capacitance.sp");
    deck.includes = {setup.model_file, setup.netlist};
    return deck;
}

Deck capacitance_deck(const CellSetup& setup, const std::string& input, const std::string& output,
                      const std::map<std::string, int>& side, double load_pf, double slew_ns) {
    auto fields = charge_deck_fields(setup, side, slew_ns);
    fields.insert({{"INPUT", input}, {"OUTPUT", output}, {"LOAD", spice_number(load_pf * 1e-12)}});
    Deck deck;
    deck.name = "capacitance_" + input;
    deck.text = fill_template(read_template(setup.template_dir, "capacitance.sp"), fields, "capacitance.sp");
    deck.includes = {setup.model_file, setup.netlist};
    return deck;
}

}  // namespace stackarc
