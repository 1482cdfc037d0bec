#include <filesystem>
#include <iostream>

#include <nlohmann/json.hpp>

#include "commands.h"
#include "csm/fit_stages.h"
#include "logic/cell_logic.h"
#include "netlist/spice_reader.h"
#include "nldm/config.h"
#include "spice/runner.h"
#include "util/error.h"
#include "util/files.h"

namespace stackarc {

namespace fs = std::filesystem;
using nlohmann::json;
using namespace csm;

namespace {

// ARCS AND NETLIST
// The failed runs of an earlier fit are removed here, so that the folder lists this fit's alone.
FitContext open_cell(const FitOptions& options, const Config& config, const Corner& corner, const json& arcs) {
    FitContext context;
    context.corner = corner;
    context.bias = Bias{context.corner.vdd, context.corner.temp};
    context.arcs_file = options.arcs;
    context.cell_name = text_at(arcs, "cell", options.arcs);
    context.netlist_path = fs::absolute(text_at(arcs, "netlist", options.arcs)).string();
    if (!arcs.contains("arcs") || !arcs.at("arcs").is_array()) throw InputError(options.arcs, 0, "missing list 'arcs'");
    context.subcircuit = netlist::read_subcircuit(context.netlist_path, context.cell_name);
    context.cell = logic::analyse_cell(context.subcircuit);

    fs::path work = fs::absolute(options.work);
    SweepSetup& setup = context.setup;
    setup.cell = context.cell_name;
    setup.corner = context.corner;
    setup.template_dir = template_folder(options.config);
    setup.model_file = write_model_file(config, context.corner, setup.template_dir, work.string());
    setup.probe = probe_netlist(read_text(context.netlist_path), context.netlist_path, context.cell);
    setup.probe_file = (work / "csm" / context.corner.name / context.cell_name / "probe.spice").string();
    write_if_changed(setup.probe_file, setup.probe.text);

    context.failed_dir = fs::path(options.out).parent_path() / "failed_csm";
    fs::remove_all(context.failed_dir);
    return context;
}

}  // namespace

int run_fit(const FitOptions& options) {
    Config config = read_config(options.config);
    const Corner& corner = config.corner(options.corner);
    json arcs = read_json_file(options.arcs, "arcs file");
    // the run folder is held before any file of the cell is touched
    std::string cell_name = text_at(arcs, "cell", options.arcs);
    fs::path work = fs::absolute(options.work);
    Runner runner((work / "runs" / corner.name / (cell_name + "_csm")).string(), (work / "cache").string(), options.jobs);
    FitContext context = open_cell(options, config, corner, arcs);
    std::cerr << cell_name << " at " << corner.name << ": fitting current-source models with " << runner.jobs()
              << " runs at a time\n";

    plan_models(context, arcs);
    run_stage_sweeps(context, runner);
    run_capacitance_grids(context, runner);
    run_leakage_sweeps(context, runner);
    run_device_sweeps(context, runner);
    fit_compounds(context, runner.jobs());
    fit_device_laws(context, runner.jobs());
    build_models(context, runner.jobs());

    // WRITE
    FitOutputs outputs = fit_outputs(context);
    write_if_changed((fs::path(options.out).parent_path() / "csm_fitted.sp").string(), outputs.subcircuits);
    write_if_changed(options.out, outputs.document.dump(1) + "\n");
    std::cerr << cell_name << " at " << corner.name << ": " << outputs.fitted << " models fitted, " << outputs.not_built
              << " not built, " << outputs.failed << " failed, " << context.compounds.size() << " compound and "
              << context.devices.entries.size() << " device laws, " << runner.simulated() << " decks run, "
              << runner.served() << " from cache\n";
    for (const auto& failure : context.failures) std::cerr << "  failed: " << failure.dump() << "\n";
    return 0;
}

}  // namespace stackarc
