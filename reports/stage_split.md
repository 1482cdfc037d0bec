# Step drivers in stages, Liberty's words as types, one set of thresholds

This change repairs the structure of the tool ahead of the corners, the studies and the sequential cells. The library and the current-source models must come out as they were, so the runs below compare everything that the flow writes with the run of a33a7f5 in `reports/ci_sample.md`.

## What changed

- `run_characterise`, `run_fit` and `run_playback` are drivers of 29, 31 and 17 lines. Each calls one function a stage, in the order of the step, with one context struct (`CharacteriseContext`, `FitContext`, `PlaybackRun`). `analyse_cell`, `run_check_three_state`, `check_csm`, `model_subcircuit` and `main` follow the same rule. The longest function left in `src/` is `probe_netlist` at 104 lines, which this change did not touch.
- Timing type, timing sense, rise and fall, a stage's form and its network are enums in `src/timing/words.h`, each with one function to write its spelling and one to read it. The values are declared in the alphabetical order of their spelling, so maps and sorts keyed by them keep the order of the written files. The project compiles nlohmann's JSON with `JSON_DISABLE_ENUM_SERIALIZATION`, so an enum cannot reach a JSON file as a number. The Liberty checker keeps the words of a Liberty file as text, because the kit's libraries hold timing types that the tool never writes.
- The 50, 20 and 80% points, the 20 ps flat part before an input edge, the slew-to-ramp factor 0.6 and the VDD/2 hold of a disable edge are in `src/spice/thresholds.h`. The table and disable templates take the ramp as the fields `RAMP_START` and `SLEW_TO_RAMP`, which are written as the text they replace (`20p`, `0.6`), so every deck keeps its text. The Liberty header writes the percentages from the same header, and `max_transition` comes from the grid's `max_output_transition_ns`.
- `CellSetup`, `port_list`, `side_sources` and `max_step_s` moved from `nldm/` to `spice/cell_deck`, so playback no longer includes the characterisation step.
- `Series` is now `StateEdgeTable`, the anonymous `Group` is `PinPairEdge` and Liberty's reader group is `LibertyGroup`. The unit tests are in one file per source file, and their cell fixtures are in `tests/unit/spice_fixtures.h`.
- The report of `check-three-state` now gives the runner's message for a run that never ran, where it said "no result line" before (`ThreeStateCheck.RunThatDidNotRunGivesItsReason`).
- The deliberate test bug `tests/faults/pmos_exponent_for_nmos.patch` follows the chain stage writer into `write_chain_stage`. The first `make check-library` of this change, on 20a597e, stopped at signoff's faults check because the old patch no longer applied.

The unit tests went from 322 to 410 (ctest 326 to 414). Each new stage function has a test of its own where no test reached it before, among them the failed stage sweep, capacitance grid and leakage sweep of the fit.

## Runs

| run | commit | machine | command | exit | verdict | wall time |
|---|---|---|---|---|---|---|
| whole library | ca46efc | 8 cores, with two other test builds running beside it | `make check-library` on a fresh clone | 0 | SIGNOFF OPEN | 1431 s |
| equal decks | ca46efc | 6 jobs | `make playback library` with a33a7f5's extraction and deck cache | 0 | - | see below |
| CI sample | 3d3e239 | 2 cores (`taskset -c 0,1`), empty HOME | `bash .ci/run` on a fresh clone | 0 | SIGNOFF OPEN | 1524 s (25.4 min) |

signoff passed lock, rebuilt, logic, reference and faults (2 of 2) on the whole library. Liberty stays open at 25 of 27 items (ss and ff) and arcs at 435 of 452 (the 17 ebufn_2 items under the `tool:` rows), as in the run of a33a7f5.

The CI run's phases were 187 s for the tool and `make check-inputs`, 232 s for the sample's library, 311 s for its 16 current-source models, and 793 s for `make check` (414 of 414 unit tests in 130 s, signoff's faults 444 s). signoff passed the same checks on the sample as in a33a7f5's run and left liberty (13 of 15) and arcs (54 of 71) open under the same rows. The run was 102 s longer than the CI run of 79b7b0a. The tool's build took 187 s against 152 s and the sample's library 232 s against 195 s, while other builds and tests ran on the machine's other six cores.

### Equal to the library before

The whole library of ca46efc is the same text as a33a7f5's apart from the header's hash and one entry. mux2i_1's A0 to Y `cell_fall` (first row, first column, in the arc without a condition and in the arc when `!A1&!S`) is 0.0293767 ns against 0.0293768 ns. The sample's library is the same text. For every cell, `csm.json` (less the run statistics and the checkout's path), `csm.sp`, `csm_fitted.sp`, `playback.csv` and `failures.json` are the same bytes, and so is every `nldm.json` but mux2i_1's, which holds the same entry. The same 79 models were written and the same 9 missed, with the worst figures of their pending rows.

The one entry follows the extraction, not the code. Magic writes the parasitic capacitors of a cell in another order from one run to the next, so the seven netlists of the fresh clone hold the same elements as a33a7f5's in another order, and ngspice's sums round differently. The same entry moved between the runs of f67c6a4 and a33a7f5, before this change. With a33a7f5's extracted netlists and deck cache copied into a fresh clone of ca46efc, every deck of characterisation, fit and playback of the seven cells was served from the cache, so each deck's text was unchanged, and every file above, mux2i_1's `nldm.json` and both libraries included, came out the same as a33a7f5's.

## Left as it was

- The release threshold of a disable edge (10% of the current before the edge) is written as `/ 10` in two templates and as `kReleaseShare = 0.1` in playback. Writing it as one field would change the deck's arithmetic, so it was left.
- Several unit test files still make their temp folders with helpers of their own. The next change gives every test a folder of its own.
