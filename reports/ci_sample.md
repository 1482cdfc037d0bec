# CI sample and the whole library at tt

CI builds and judges the sample of the locked `signoff/stackarc_ci.limits.toml` (inv_1, nand4_2 and ebufn_2) with `make check`, and `make check-library` builds and judges all seven cells. Both runs below start from a fresh clone with an empty build folder and deck cache.

| run | commit | machine | command | exit | verdict | wall time |
|---|---|---|---|---|---|---|
| whole library | a33a7f5 | 8 cores | `make check-library` | 0 | SIGNOFF OPEN | 1210 s (20.2 min) |
| CI sample | 79b7b0a | 2 cores (`taskset -c 0,1`), empty HOME | `bash .ci/run` | 0 | SIGNOFF OPEN | 1422 s (23.7 min) |

The whole library of a33a7f5 is the one committed in `liberty/tt/stackarc_tt.lib`, and its header names the hash of the flow inputs f5ade319... that every later commit of this issue shares. The sample's library of the same run (`make library SET=ci` in the same build folder, which only writes the Liberty) is committed in `liberty/ci/stackarc_ci_tt.lib`.

## Whole library (`make check-library`, a33a7f5, 8 cores)

| phase | wall time (s) |
|---|---|
| tool and unit tests (326 of 326 passed) | 147 |
| extraction, recognition, characterisation and Liberty of seven cells | 288 |
| current-source fit of 88 models | 391 |
| current-source playback of 88 models | 238 |
| check-arcs, check-three-state, check-csm and check-map | 11 |
| `signoff run signoff/stackarc.toml` (faults 130 s) | 132 |
| histograms | 3 |
| all | 1210 |

The phase times come from the modification times of the files that each phase writes. The plan's budget for this run is 60 minutes at three corners, and tt alone took 20.2 minutes, of which 15.3 minutes were characterisation, fit and playback.

signoff passed lock (3 of 3), rebuilt (1 of 1), logic (7 of 7), reference (1 of 1) and faults (2 of 2). Liberty is open at 25 of 27 items, the ss and ff corners, and arcs at 435 of 452, the 17 ebufn_2 items under the `tool:` rows. `make check-arcs` found all 58 arcs (22 also in the kit's Liberty), `make check-three-state` held all 20 figures of its 12 points within 5% or 2 ps, and `make check-map` proved the mapped adder equal to its RTL.

| cell | table points against the kit | median error against the kit (%) |
|---|---|---|
| nand4_2 | 1516 | 3.29 |
| buf_8 | 322 | 7.70 |
| inv_1 | 634 | 5.76 |
| a2bb2o_1 | 3528 | 9.90 |
| mux2i_1 | 4200 | 4.97 |
| o311ai_1 | 7248 | 6.36 |
| ebufn_2 | 832 | 11.66 |
| library | 18280 | 6.28 |

| cell | models | written to `csm.sp` | on `signoff/pending` |
|---|---|---|---|
| nand4_2 | 8 | 6 | 2 |
| buf_8 | 2 | 2 | 0 |
| inv_1 | 2 | 2 | 0 |
| a2bb2o_1 | 24 | 24 | 0 |
| mux2i_1 | 12 | 11 | 1 |
| o311ai_1 | 34 | 32 | 2 |
| ebufn_2 | 6 | 2 | 4 |
| library | 88 | 79 | 9 |

The playback ran 2160 points. 2147 of 2150 output-edge points were within the bound on delay and 2127 on slew, and 8 of 10 disable points on release. Every point of a written model was within its bound. The nine models that miss are the rows of `signoff/pending`, with the same worst figures.

### Equal to the library before

The whole library came out equal to the one committed before this issue (as of f67c6a4), apart from the new header line. Two entries of mux2i_1's A0 to Y `cell_fall` table (row 3, in the arc without a condition and in the arc when `!A1&!S`, which is the same state) differ in the seventh digit, 0.0293768 against 0.0293767 ns and 0.050811 against 0.0508111 ns. Every other table, index and capacitance is the same text. The same 79 models were written and the same 9 missed, each with the worst figure that its pending row names.

## CI sample (`.ci/run`, 79b7b0a, 2 cores)

The run was started as `env -i` with the machine's PATH, `CI=true`, `PDK_ROOT=/opt/pdk` and an empty HOME, so ccache began empty. Commits after 79b7b0a change only documents and this report.

| phase | wall time (s) |
|---|---|
| dependencies (all installed) | 0 |
| tool build and `make check-inputs` | 152 |
| extraction, recognition, characterisation and Liberty of the sample | 195 |
| current-source fit and playback of the sample's 16 models | 315 |
| `make check`: unit tests (326 of 326 passed, ctest 148 s) and their build | 275 |
| `make check`: check-arcs, check-three-state, check-csm and check-map | 6 |
| `make check`: `signoff run signoff/stackarc_ci.toml` (faults 468 s) | 478 |
| `make check`: histograms | 1 |
| all | 1422 |

The sample at tt took 23.7 minutes against the issue's 30, and the specification's 60 for the whole CI. It was 54.8 minutes for the seven cells in the run of 8965335. signoff's faults took a third of the time. Of their 468 s the two unpatched copies took 343 s, whose make output shows no simulation, only the tool's build in a fresh CMake folder of each copy and the check itself. The patched builds took 28 to 30 s.

signoff passed lock (3 of 3), rebuilt (1 of 1, the sample's library against `liberty/ci/stackarc_ci_tt.lib`), logic (3 of 3), reference (1 of 1) and faults (2 of 2). Liberty is open at 13 of 15 items, the ss and ff corners, and arcs at 54 of 71, the same 17 ebufn_2 items as in the whole library, under the `stackarc_ci:` tool rows. `make check-arcs` found all 12 arcs of the sample, `make check-three-state` held all 20 figures, `make check-csm` found 10 models written and 6 pending with none missing, and `make check-map` proved the adder mapped onto inv_1 and nand4_2's tied variants equal to its RTL.

| cell | table points against the kit | median error against the kit (%) |
|---|---|---|
| nand4_2 | 1516 | 3.29 |
| inv_1 | 634 | 5.76 |
| ebufn_2 | 832 | 11.66 |
| sample | 2982 | 4.46 |

ebufn_2 holds 28% of the sample's points, and the sample's median stays within 10%. Each cell's median is the same as in the whole library, because the tables are the same.

| class | timing type | points | passed | worst delay or release error (%) | worst slew error (%) |
|---|---|---|---|---|---|
| chain/1 | combinational | 75 | 75 | -0.76 | +3.12 |
| chain/2+ | combinational | 75 | 71 | +5.94 | -8.17 |
| chain/2+ | three_state_enable | 50 | 37 | +2.76 | -8.05 |
| chain/2+ | three_state_disable | 10 | 8 | -9.14 | - |
| single/1 | combinational | 150 | 146 | +2.31 | +8.06 |

The misses are those of the six pending models of the sample (nand4_2 C and D rising and four of ebufn_2). The worst release is now picked by its error over its own bound, so ebufn_2's -9.14% (-5.06 ps) stands first, and the -30.61% point at 1.64 ps, which is within the 2 ps floor, no longer does.

## What CI no longer sees

CI builds neither a2bb2o_1, mux2i_1, o311ai_1 nor buf_8, and plays back 16 of the 88 models. A change to the flow cannot land without the whole library that `make` writes from it, because `make check-inputs` fails on a stale hash, but the models of the other cells are judged only in `make check-library`. The merge of several states, the split of mux2i_1's S arcs by sense and a2bb2o_1's chains through its inner stages are held in CI by unit tests alone.
