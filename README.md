# stackarc

stackarc characterises sky130_fd_sc_hd cells from their transistor netlists. It extracts each cell from the kit's layout with Magic, finds the cell's stages, logic, series stacks and timing arcs from the devices alone, and writes two models from its own ngspice runs: a Liberty NLDM library, and a current-source model of every arc, state and edge whose stage currents follow the n-th power law of Sakurai and Newton. A stage takes a single source, or a chain of per-device laws where inner nodes of a stack stay joined to the output. A model that misses its playback bound is left out of `csm.sp` and stands on `signoff/pending` with its error.

## Use

    make                # installs what is missing, builds the tool, and writes the whole library and every current-source model
    make check          # unit tests, then the CI sample built and judged: checks, mapping, signoff run, histograms
    make check-library  # unit tests, then the whole library built and judged in the same way
    make bench          # characterisation, fit and playback times from an empty cache on 2 and 8 cores

`make` writes `build/lib/tt/stackarc_tt.lib` and `build/cells/tt/CELL/csm.sp` for every cell of `config/sky130hd.toml`. `make check` is the test command, and `.ci/run` calls it. It builds the CI sample of the locked `signoff/stackarc_ci.limits.toml` (inv_1, nand4_2 and ebufn_2) into `build/lib/ci/stackarc_ci_tt.lib` with all of their current-source models, and runs `signoff run signoff/stackarc_ci.toml`. No variable of the environment changes what it builds or checks. `make check-library` does the same for the whole library with `signoff/stackarc.toml`, and is run outside CI.

The committed whole library (`liberty/tt/stackarc_tt.lib`) names in its header a hash of the flow inputs (`CMakeLists.txt`, `config/`, `extract/`, `src/` and `templates/`). `make check` fails first when that hash differs from the checkout's, so a change to the flow must come with the library that `make` writes from it. `stackarc inputs-hash` prints the checkout's hash.

## Tools it needs

The machine must have Magic, ngspice, OpenSTA (`sta`), Yosys and the sky130A kit under `$PDK_ROOT`. The sign-off command `signoff` must be installed as well. `make check` runs `signoff run signoff/stackarc_ci.toml` whole and `make check-library` runs `signoff run signoff/stackarc.toml` whole. A library is signed off only when the last line is `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`, which lists what is not built or not met yet.

The Debian packages for the build (Eigen, GoogleTest, CLI11, nlohmann-json, toml++ and ccache) are installed by `tools/install_deps.sh`, which `make` calls. ccache keeps the compiled objects under HOME, where the project copies that signoff builds for its faults share them.

## Flow

| step | command | writes |
|---|---|---|
| extract | `extract/extract_cell.tcl` (Magic, capacitance only) | `build/extracted/CELL.spice`, `CELL.json` (area) |
| recognise | `stackarc recognise` | `build/cells/CELL/arcs.json` |
| characterise | `stackarc characterise` | `build/cells/CORNER/CELL/nldm.json` |
| liberty | `stackarc liberty` | `build/lib/CORNER/stackarc_CORNER.lib` |
| fit | `stackarc fit` | `build/cells/CORNER/CELL/csm.json`, `csm_fitted.sp` |
| check-arcs | `stackarc check-arcs` | missing arcs, exit 1 if any |
| check-three-state | `stackarc check-three-state` | two points of every table into a three-state output run with its own capacitance taken off the load, exit 1 on a miss of 5% or 2 ps |
| playback | `stackarc playback` | `build/cells/CORNER/CELL/playback.csv`, `csm.sp` |
| check-csm | `stackarc check-csm` | failing or unlisted models, exit 1 if any |
| check-map | `synth/check_map.sh` (`stackarc tie-variants`, Yosys) | `build/synth/SET/CORNER/adder_select.v`, exit 1 on a cell outside the library or a netlist not proven equal to its RTL |

Each step that runs ngspice holds its run folder under `build/runs/CORNER/` (a file `run.lock` in it) for as long as it runs. A second run of the same step and cell, from another terminal or another `make`, stops at once with an error that names the process holding the folder, and writes and removes nothing. Give it another `--work` folder, or wait for the first to end.

The unit tests write into a fresh folder of their own under a folder `stackarc_tests_XXXXXX` of the temp folder, one a test process, and remove it when the test passes. A failing test keeps its folder and prints its path. A unit test that fails on the code as it stands stays in as a row `AREA:tests/SUITE.NAME` of `signoff/pending` (`csm:tests/...` for the current-source model). ctest runs it as `SUITE.NAME.listed_miss`, which passes only while the test fails by an assertion, so a crash, a time-out or a pass still fails the run.

`doc/method.md` describes the method and `doc/formats.md` the intermediate files. `liberty/tt/stackarc_tt.lib` is a committed copy of the whole library and `liberty/ci/stackarc_ci_tt.lib` of the sample's, both generated by `stackarc liberty`. signoff holds each against the fresh build of its run.
