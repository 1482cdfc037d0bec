# stackarc

stackarc characterises sky130_fd_sc_hd cells from their transistor netlists. It extracts each cell from the kit's layout with Magic, finds the cell's stages, logic, series stacks and timing arcs from the devices alone, and writes two models from its own ngspice runs: a Liberty NLDM library, and a current-source model of every arc, state and edge whose stage currents follow the n-th power law of Sakurai and Newton. A stage takes a single source, or a chain of per-device laws where inner nodes of a stack stay joined to the output. A model that misses its playback bound is left out of `csm.sp` and stands on `signoff/pending` with its error.

## Use

    make          # installs what is missing, builds the tool and writes build/lib/tt/stackarc_tt.lib
    make check    # unit tests, the flow, the arc completeness check, current-source playback, mapping, signoff run
    make bench    # characterisation, fit and playback times from an empty cache on 2 and 8 cores

With `CI=true` (as `.ci/run` sets it) the current-source fit and playback take the first sensitising state of each pin pair and edge only, and `make check-csm` prints every other model as outside the CI list. `make check` without it runs them all.

## Tools it needs

The machine must have Magic, ngspice, OpenSTA (`sta`), Yosys and the sky130A kit under `$PDK_ROOT`. The sign-off command `signoff` must be installed as well. `make check` runs `signoff run signoff/stackarc.toml` whole, and the library is signed off only when its last line is `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`, which lists what is not built or not met yet.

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
| check-map | `synth/check_map.sh` (`stackarc tie-variants`, Yosys) | `build/synth/CORNER/adder_select.v`, exit 1 on a cell outside the library or a netlist not proven equal to its RTL |

`doc/method.md` describes the method and `doc/formats.md` the intermediate files. `liberty/tt/stackarc_tt.lib` is a committed copy of the generated library, which signoff holds against the fresh build.
