#pragma once

#include <string>
#include <vector>

#include "spice/cell_deck.h"

namespace stackarc {

struct Grid {
    double slew_min_ns = 0;
    double slew_max_ns = 0;
    double load_min_pf = 0;
    double max_output_transition_ns = 0;
    int base_points = 0;
    int max_points = 0;
    double probe_pct = 0;
    double probe_ps = 0;
};

struct Config {
    std::string path;
    std::string kit;
    std::string models;       // libs.tech/combined, with $PDK_ROOT expanded
    std::string mag_dir;
    std::string liberty_dir;
    std::string library_name;
    std::vector<std::string> cells;
    std::vector<Corner> corners;
    Grid grid;

    const Corner& corner(const std::string& name) const;
};

// Reads config/sky130hd.toml; an unknown kit, a missing key or a missing kit folder is an error
Config read_config(const std::string& path);

std::string expand_variables(const std::string& text);

// The deck templates of the project whose config/ holds `config_path`, else ./templates
std::string template_folder(const std::string& config_path);

// Writes the corner's model file, which loads the kit's continuous FET sections, under
// WORK/models/ and returns its path; it is rewritten only when its text changes
std::string write_model_file(const Config& config, const Corner& corner, const std::string& template_dir,
                             const std::string& work);

}  // namespace stackarc
