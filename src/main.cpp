#include <CLI/CLI.hpp>

#include <exception>
#include <functional>
#include <iostream>
#include <memory>
#include <vector>

#include "commands.h"
#include "nldm/three_state_check.h"

namespace stackarc {
namespace {

// A subcommand and the run it selects once parsed
struct Command {
    CLI::App* parsed;
    std::function<int()> run;
};

Command recognise_command(CLI::App& app) {
    auto options = std::make_shared<RecogniseOptions>();
    auto* command = app.add_subcommand("recognise", "find stages, logic and arcs of an extracted cell");
    command->add_option("--netlist", options->netlist, "extracted SPICE netlist")->required();
    command->add_option("--cell", options->cell, "subcircuit name")->required();
    command->add_option("--out", options->out, "arcs.json to write")->required();
    return {command, [options] { return run_recognise(*options); }};
}

Command characterise_command(CLI::App& app) {
    auto options = std::make_shared<CharacteriseOptions>();
    auto* command = app.add_subcommand("characterise", "run the NLDM tables and pin capacitances of one cell");
    command->add_option("--arcs", options->arcs, "arcs.json of the cell")->required();
    command->add_option("--config", options->config, "kit and grid configuration")->required();
    command->add_option("--corner", options->corner, "corner name")->required();
    command->add_option("--out", options->out, "nldm.json to write")->required();
    command->add_option("--work", options->work, "run folders and cache")->default_val("build");
    command->add_option("-j,--jobs", options->jobs, "parallel ngspice runs (0: all cores)")->default_val(0);
    return {command, [options] { return run_characterise(*options); }};
}

Command liberty_command(CLI::App& app) {
    auto options = std::make_shared<LibertyOptions>();
    auto* command = app.add_subcommand("liberty", "write the Liberty library of one corner");
    command->add_option("--config", options->config, "kit and grid configuration")->required();
    command->add_option("--corner", options->corner, "corner name")->required();
    command->add_option("--out", options->out, "Liberty file to write")->required();
    command->add_option("--name", options->name, "library name before the corner (default: the config's)");
    command->add_option("--inputs-root", options->inputs_root, "project root whose flow inputs' hash the header names");
    command->add_option("inputs", options->inputs, "nldm.json files")->required();
    return {command, [options] { return run_liberty(*options); }};
}

Command inputs_hash_command(CLI::App& app) {
    auto options = std::make_shared<InputsHashOptions>();
    auto* command = app.add_subcommand("inputs-hash", "print the hash of the flow inputs (sources, templates, config, extract)");
    command->add_option("--root", options->root, "project root")->default_val(".");
    return {command, [options] { return run_inputs_hash(*options); }};
}

Command check_inputs_command(CLI::App& app) {
    auto options = std::make_shared<CheckInputsOptions>();
    auto* command = app.add_subcommand("check-inputs", "a library was written from the flow inputs of this checkout");
    command->add_option("--lib", options->lib, "library whose header names the hash")->required();
    command->add_option("--root", options->root, "project root")->default_val(".");
    return {command, [options] { return run_check_inputs(*options); }};
}

Command check_arcs_command(CLI::App& app) {
    auto options = std::make_shared<CheckArcsOptions>();
    auto* command = app.add_subcommand("check-arcs", "every sensitisable and every kit arc is written or pending");
    command->add_option("--lib", options->lib, "written library")->required();
    command->add_option("--kit-lib", options->kit_lib, "kit Liberty of the corner")->required();
    command->add_option("--pending", options->pending, "pending list")->required();
    command->add_option("arcs", options->arcs, "arcs.json files")->required();
    return {command, [options] { return run_check_arcs(*options); }};
}

Command fit_command(CLI::App& app) {
    auto options = std::make_shared<FitOptions>();
    auto* command = app.add_subcommand("fit", "fit the current-source models of one cell");
    command->add_option("--arcs", options->arcs, "arcs.json of the cell")->required();
    command->add_option("--config", options->config, "kit and grid configuration")->required();
    command->add_option("--corner", options->corner, "corner name")->required();
    command->add_option("--out", options->out, "csm.json to write")->required();
    command->add_option("--work", options->work, "run folders and cache")->default_val("build");
    command->add_option("-j,--jobs", options->jobs, "parallel ngspice runs and fits (0: all cores)")->default_val(0);
    return {command, [options] { return run_fit(*options); }};
}

Command playback_command(CLI::App& app) {
    auto options = std::make_shared<PlaybackOptions>();
    auto* command = app.add_subcommand("playback", "play the current-source models back against the extracted netlist");
    command->add_option("--csm", options->csm, "csm.json of the cell")->required();
    command->add_option("--nldm", options->nldm, "nldm.json of the cell")->required();
    command->add_option("--config", options->config, "kit, grid and playback configuration")->required();
    command->add_option("--corner", options->corner, "corner name")->required();
    command->add_option("--work", options->work, "run folders and cache")->default_val("build");
    command->add_option("-j,--jobs", options->jobs, "parallel ngspice runs (0: all cores)")->default_val(0);
    return {command, [options] { return run_playback(*options); }};
}

Command check_csm_command(CLI::App& app) {
    auto options = std::make_shared<CheckCsmOptions>();
    auto* command = app.add_subcommand("check-csm", "every written model passes playback, every other is pending");
    command->add_option("--config", options->config, "playback configuration")->required();
    command->add_option("--pending", options->pending, "pending list")->required();
    command->add_option("csm", options->csm, "csm.json files")->required();
    return {command, [options] { return run_check_csm(*options); }};
}

Command check_three_state_command(CLI::App& app) {
    auto options = std::make_shared<CheckThreeStateOptions>();
    auto* command =
        app.add_subcommand("check-three-state", "points of three-state tables run with the output's own capacitance taken off");
    command->add_option("--config", options->config, "configuration")->required();
    command->add_option("--corner", options->corner, "corner name")->required();
    command->add_option("--work", options->work, "work folder")->required();
    command->add_option("--arcs", options->arcs, "arcs.json files")->required();
    command->add_option("--nldm", options->nldm, "nldm.json files, in the order of --arcs")->required();
    command->add_option("-j,--jobs", options->jobs, "ngspice runs at a time");
    return {command, [options] { return run_check_three_state(*options); }};
}

Command tie_variants_command(CLI::App& app) {
    auto options = std::make_shared<TieVariantsOptions>();
    auto* command = app.add_subcommand("tie-variants", "add cells with tied inputs for mapping, and their techmap");
    command->add_option("--lib", options->lib, "Liberty library to map onto")->required();
    command->add_option("--out", options->out, "mapping library to write")->required();
    command->add_option("--techmap", options->techmap, "Yosys techmap file to write")->required();
    return {command, [options] { return run_tie_variants(*options); }};
}

}  // namespace
}  // namespace stackarc

int main(int argc, char** argv) {
    using namespace stackarc;
    CLI::App app{"stackarc: arc discovery and characterisation of sky130_fd_sc_hd cells"};
    app.require_subcommand(1);
    const std::vector<Command> commands = {recognise_command(app),
                                           characterise_command(app),
                                           liberty_command(app),
                                           inputs_hash_command(app),
                                           check_inputs_command(app),
                                           check_arcs_command(app),
                                           fit_command(app),
                                           playback_command(app),
                                           check_csm_command(app),
                                           check_three_state_command(app),
                                           tie_variants_command(app)};

    CLI11_PARSE(app, argc, argv);

    try {
        for (const auto& command : commands)
            if (*command.parsed) return command.run();
    } catch (const std::exception& error) {
        std::cerr << "stackarc: error: " << error.what() << "\n";
        return 2;
    }
    return 2;
}
