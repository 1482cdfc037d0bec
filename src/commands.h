#pragma once

#include <string>
#include <vector>

namespace stackarc {

struct RecogniseOptions {
    std::string netlist;  // extracted subcircuit
    std::string cell;     // subcircuit name
    std::string out;      // arcs.json
};

struct CharacteriseOptions {
    std::string arcs;       // arcs.json of the cell
    std::string config;     // config/sky130hd.toml
    std::string corner;     // corner name
    std::string out;        // nldm.json
    std::string work;       // run folders and cache root
    int jobs = 0;           // 0: number of cores
};

struct LibertyOptions {
    std::string config;
    std::string corner;
    std::string out;
    std::string name;                 // library name before the corner; default from the config
    std::string inputs_root;          // project root whose flow inputs' hash goes in the header
    std::vector<std::string> inputs;  // nldm.json files
};

struct InputsHashOptions {
    std::string root;  // project root
};

struct CheckInputsOptions {
    std::string lib;   // library whose header names a hash
    std::string root;  // project root
};

struct CheckArcsOptions {
    std::string lib;                  // written library
    std::vector<std::string> arcs;    // arcs.json files
    std::string kit_lib;              // kit Liberty of the same corner
    std::string pending;              // signoff/pending
};

struct FitOptions {
    std::string arcs;       // arcs.json of the cell
    std::string config;
    std::string corner;
    std::string out;        // csm.json; csm_fitted.sp is written beside it
    std::string work;       // run folders and cache root
    int jobs = 0;           // 0: number of cores
};

struct PlaybackOptions {
    std::string csm;      // csm.json of the cell
    std::string nldm;     // nldm.json of the cell, for the time step
    std::string config;
    std::string corner;
    std::string work;     // run folders and cache root
    int jobs = 0;         // 0: number of cores
};

struct CheckCsmOptions {
    std::string config;             // playback points and wider bounds
    std::string pending;            // signoff/pending
    std::vector<std::string> csm;   // csm.json files
};

struct TieVariantsOptions {
    std::string lib;      // library to map onto
    std::string out;      // mapping library with the tie variants
    std::string techmap;  // Yosys techmap from the variants back to the real cells
};

int run_recognise(const RecogniseOptions& options);
int run_characterise(const CharacteriseOptions& options);
int run_liberty(const LibertyOptions& options);
int run_inputs_hash(const InputsHashOptions& options);
int run_check_inputs(const CheckInputsOptions& options);
int run_check_arcs(const CheckArcsOptions& options);
int run_fit(const FitOptions& options);
int run_playback(const PlaybackOptions& options);
int run_check_csm(const CheckCsmOptions& options);
int run_tie_variants(const TieVariantsOptions& options);

}  // namespace stackarc
