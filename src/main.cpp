#include <CLI/CLI.hpp>

#include <exception>
#include <iostream>

#include "commands.h"
#include "nldm/three_state_check.h"

int main(int argc, char** argv) {
    using namespace stackarc;
    CLI::App app{"stackarc: arc discovery and characterisation of sky130_fd_sc_hd cells"};
    app.require_subcommand(1);

    // RECOGNISE
    RecogniseOptions recognise;
    auto* recognise_command = app.add_subcommand("recognise", "find stages, logic and arcs of an extracted cell");
    recognise_command->add_option("--netlist", recognise.netlist, "extracted SPICE netlist")->required();
    recognise_command->add_option("--cell", recognise.cell, "subcircuit name")->required();
    recognise_command->add_option("--out", recognise.out, "arcs.json to write")->required();

    // CHARACTERISE
    CharacteriseOptions characterise;
    auto* characterise_command = app.add_subcommand("characterise", "run the NLDM tables and pin capacitances of one cell");
    characterise_command->add_option("--arcs", characterise.arcs, "arcs.json of the cell")->required();
    characterise_command->add_option("--config", characterise.config, "kit and grid configuration")->required();
    characterise_command->add_option("--corner", characterise.corner, "corner name")->required();
    characterise_command->add_option("--out", characterise.out, "nldm.json to write")->required();
    characterise_command->add_option("--work", characterise.work, "run folders and cache")->default_val("build");
    characterise_command->add_option("-j,--jobs", characterise.jobs, "parallel ngspice runs (0: all cores)")->default_val(0);

    // LIBERTY
    LibertyOptions liberty;
    auto* liberty_command = app.add_subcommand("liberty", "write the Liberty library of one corner");
    liberty_command->add_option("--config", liberty.config, "kit and grid configuration")->required();
    liberty_command->add_option("--corner", liberty.corner, "corner name")->required();
    liberty_command->add_option("--out", liberty.out, "Liberty file to write")->required();
    liberty_command->add_option("--name", liberty.name, "library name before the corner (default: the config's)");
    liberty_command->add_option("--inputs-root", liberty.inputs_root, "project root whose flow inputs' hash the header names");
    liberty_command->add_option("inputs", liberty.inputs, "nldm.json files")->required();

    // INPUTS-HASH AND CHECK-INPUTS
    InputsHashOptions inputs_hash;
    auto* inputs_hash_command = app.add_subcommand("inputs-hash", "print the hash of the flow inputs (sources, templates, config, extract)");
    inputs_hash_command->add_option("--root", inputs_hash.root, "project root")->default_val(".");
    CheckInputsOptions check_inputs;
    auto* check_inputs_command = app.add_subcommand("check-inputs", "a library was written from the flow inputs of this checkout");
    check_inputs_command->add_option("--lib", check_inputs.lib, "library whose header names the hash")->required();
    check_inputs_command->add_option("--root", check_inputs.root, "project root")->default_val(".");

    // CHECK-ARCS
    CheckArcsOptions check_arcs;
    auto* check_arcs_command = app.add_subcommand("check-arcs", "every sensitisable and every kit arc is written or pending");
    check_arcs_command->add_option("--lib", check_arcs.lib, "written library")->required();
    check_arcs_command->add_option("--kit-lib", check_arcs.kit_lib, "kit Liberty of the corner")->required();
    check_arcs_command->add_option("--pending", check_arcs.pending, "pending list")->required();
    check_arcs_command->add_option("arcs", check_arcs.arcs, "arcs.json files")->required();

    // FIT
    FitOptions fit;
    auto* fit_command = app.add_subcommand("fit", "fit the current-source models of one cell");
    fit_command->add_option("--arcs", fit.arcs, "arcs.json of the cell")->required();
    fit_command->add_option("--config", fit.config, "kit and grid configuration")->required();
    fit_command->add_option("--corner", fit.corner, "corner name")->required();
    fit_command->add_option("--out", fit.out, "csm.json to write")->required();
    fit_command->add_option("--work", fit.work, "run folders and cache")->default_val("build");
    fit_command->add_option("-j,--jobs", fit.jobs, "parallel ngspice runs and fits (0: all cores)")->default_val(0);

    // PLAYBACK
    PlaybackOptions playback;
    auto* playback_command = app.add_subcommand("playback", "play the current-source models back against the extracted netlist");
    playback_command->add_option("--csm", playback.csm, "csm.json of the cell")->required();
    playback_command->add_option("--nldm", playback.nldm, "nldm.json of the cell")->required();
    playback_command->add_option("--config", playback.config, "kit, grid and playback configuration")->required();
    playback_command->add_option("--corner", playback.corner, "corner name")->required();
    playback_command->add_option("--work", playback.work, "run folders and cache")->default_val("build");
    playback_command->add_option("-j,--jobs", playback.jobs, "parallel ngspice runs (0: all cores)")->default_val(0);

    // CHECK-CSM
    CheckCsmOptions check_csm;
    auto* check_csm_command = app.add_subcommand("check-csm", "every written model passes playback, every other is pending");
    check_csm_command->add_option("--config", check_csm.config, "playback configuration")->required();
    check_csm_command->add_option("--pending", check_csm.pending, "pending list")->required();
    check_csm_command->add_option("csm", check_csm.csm, "csm.json files")->required();

    // CHECK-THREE-STATE
    CheckThreeStateOptions check_three_state;
    auto* check_three_state_command =
        app.add_subcommand("check-three-state", "points of three-state tables run with the output's own capacitance taken off");
    check_three_state_command->add_option("--config", check_three_state.config, "configuration")->required();
    check_three_state_command->add_option("--corner", check_three_state.corner, "corner name")->required();
    check_three_state_command->add_option("--work", check_three_state.work, "work folder")->required();
    check_three_state_command->add_option("--arcs", check_three_state.arcs, "arcs.json files")->required();
    check_three_state_command->add_option("--nldm", check_three_state.nldm, "nldm.json files, in the order of --arcs")->required();
    check_three_state_command->add_option("-j,--jobs", check_three_state.jobs, "ngspice runs at a time");

    // TIE-VARIANTS
    TieVariantsOptions tie_variants;
    auto* tie_variants_command = app.add_subcommand("tie-variants", "add cells with tied inputs for mapping, and their techmap");
    tie_variants_command->add_option("--lib", tie_variants.lib, "Liberty library to map onto")->required();
    tie_variants_command->add_option("--out", tie_variants.out, "mapping library to write")->required();
    tie_variants_command->add_option("--techmap", tie_variants.techmap, "Yosys techmap file to write")->required();

    CLI11_PARSE(app, argc, argv);

    try {
        if (*recognise_command) return run_recognise(recognise);
        if (*characterise_command) return run_characterise(characterise);
        if (*liberty_command) return run_liberty(liberty);
        if (*inputs_hash_command) return run_inputs_hash(inputs_hash);
        if (*check_inputs_command) return run_check_inputs(check_inputs);
        if (*check_arcs_command) return run_check_arcs(check_arcs);
        if (*fit_command) return run_fit(fit);
        if (*playback_command) return run_playback(playback);
        if (*check_csm_command) return run_check_csm(check_csm);
        if (*tie_variants_command) return run_tie_variants(tie_variants);
        if (*check_three_state_command) return run_check_three_state(check_three_state);
    } catch (const std::exception& error) {
        std::cerr << "stackarc: error: " << error.what() << "\n";
        return 2;
    }
    return 2;
}
