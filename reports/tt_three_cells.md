# a2bb2o_1, mux2i_1 and o311ai_1 at tt

The CI figures come from one run of `.ci/run` on a fresh clone of commit 58cec25, pinned to two cores (`taskset -c 0,1`) with an empty HOME, on 2026-12-20. That run ended with exit status 0 and SIGNOFF OPEN, and it fits and plays back the CI list only (below). The figures for every model come from `make playback` of commit 58cec25 outside CI, on six cores of the same machine (`taskset -c 2-7`, 5.7 minutes), which is the last run of the whole set. The medians come from signoff's `models/reference.tt.csv` of a `make signoff` run of commit 38fe531, whose library is the same file as that of 58cec25, because no change after it touches recognition, characterisation or the writer.

## Library

The tt library holds six of the seven cells. ebufn_2 is the one left, with the ss and ff corners, on `signoff/pending`.

| cell | timing groups | conditional | table points against the kit | median error against the kit (%) |
|---|---|---|---|---|
| nand4_2 | 4 | 0 | 1516 | 3.29 |
| buf_8 | 1 | 0 | 322 | 7.70 |
| inv_1 | 1 | 0 | 634 | 5.76 |
| a2bb2o_1 | 16 | 12 | 3528 | 9.90 |
| mux2i_1 | 10 | 6 | 4200 | 4.97 |
| o311ai_1 | 19 | 14 | 7248 | 6.36 |
| library | 51 | 32 | 17448 | 6.06 |

A pin pair with several sensitising states has a conditional arc for each state and one arc without a condition for each sense. mux2i_1 S to Y has a positive_unate and a negative_unate arc. signoff passed its items of logic (6 of 6), reference and arcs (426 of 426) and every liberty item of the six cells. `make check-arcs` found all 51 arcs, 19 of them also in the kit's Liberty and 32 conditional arcs that the kit does not write.

a2bb2o_1's median is the highest. Its extracted capacitors and junction areas make its B1 arcs 5.5 to 10% slower than the kit's tables, and `doc/method.md` ("Extraction against the kit's tables") gives the runs that showed it. o311ai_1's B1 and C1 pairs have seven states each. signoff holds each conditional table against the kit's one table of the pin pair, so a state stronger than the kit's lands far below it and pulls the cell's median up. B1 with A1, A2 and A3 all high has a median cell_fall error of -23.6%, against +4.8% for B1's arc without a condition, whose entries come from the slowest state.

## Current-source model

Every arc, state and edge of the six cells has a model, 82 in all, each played back at 25 points that the fit never saw. 77 are written to `csm.sp`, and five miss and stand on `signoff/pending` with their worst points.

| cell | models | written | points within bound | worst delay error (%) | worst slew error (%) |
|---|---|---|---|---|---|
| nand4_2 | 8 | 6 | 196 of 200 | +5.94 (fast_slow, c2f) | -8.17 (slow_fast, c2f) |
| buf_8 | 2 | 2 | 50 of 50 | +1.30 (fast_slow, pi_1k) | +4.43 (fast_slow, c10f) |
| inv_1 | 2 | 2 | 50 of 50 | -0.81 (exp_20p, c2f) | +1.77 (slow_fast, c2f) |
| a2bb2o_1 | 24 | 24 | 600 of 600 | +2.75 (fast_slow, c2f) | +3.23 (fast_slow, c2f) |
| mux2i_1 | 12 | 11 | 299 of 300 | +5.06 (fast_slow, c2f) | +4.16 (exp_80p, c2f) |
| o311ai_1 | 34 | 32 | 848 of 850 | +4.03 (fast_slow, c2f) | -6.25 (slow_fast, c2f) |

| class | points | passed | worst delay error (%) | worst slew error (%) |
|---|---|---|---|---|
| chain/1 | 825 | 825 | +4.04 | +4.16 |
| chain/2+ | 775 | 768 | +5.94 | -8.17 |
| single/1 | 450 | 450 | +1.30 | +4.43 |

The bound is 5% or 2 ps for every class, and no class takes a wider bound. The five misses are all of class chain/2+. nand4_2 C and D rising and o311ai_1 A3 rising and B1 rising (A2 and A3 high) miss on a slowly rising input, and mux2i_1 S rising with A0 low and A1 high misses at one point by +5.06%. `doc/method.md` ("Models that miss") gives what the runs showed of their causes.

Of the 2050 points, 2047 are within the bound on delay and 2044 on slew.

## CI list

The whole set took 31.6 minutes of fit and playback in a two-core CI run of commit 38fe531, and that run took 64.7 minutes in all, past the specification's 60. CI therefore fits and plays back the first sensitising state of each pin pair and edge: all models of nand4_2, buf_8 and inv_1, and 8 of a2bb2o_1's 24, 6 of mux2i_1's 12 and 10 of o311ai_1's 34 models. CI did not play back the other 46 models, and their last full run is the six-core run above.

In the CI run of 58cec25, 33 of the 36 models were written and 3 stood on the pending list (nand4_2 C and D rising, o311ai_1 A3 rising), and `make check-csm` printed the other 46 as outside the CI list.

| class | points | passed | worst delay error (%) | worst slew error (%) |
|---|---|---|---|---|
| chain/1 | 325 | 325 | +2.29 | +4.16 |
| chain/2+ | 375 | 370 | +5.94 | -8.17 |
| single/1 | 200 | 200 | +1.30 | +4.43 |

## Mapping

`make check-map` mapped the 4-bit adder with a select on its sum onto 25 cells of our library, with the tied-input variants of `stackarc tie-variants` for ABC, and proved the netlist equal to its RTL with the kit's cell functions.

| cell | count | area |
|---|---|---|
| a2bb2o_1 | 15 | 150.144 |
| inv_1 | 5 | 18.768 |
| o311ai_1 | 5 | 43.792 |
| all | 25 | 212.704 |

## CI time

The CI run of 58cec25 took 3184 s (53.1 minutes) on two cores. That is within the specification's 60 minutes and 8.1 minutes past the plan's 45. 270 of 270 unit tests passed in 136 s.

| phase | time (s) |
|---|---|
| dependencies | 0 |
| library (extraction, recognition, characterisation) | 1155 |
| current-source fit and playback, CI list | 1085 |
| `make check` (unit tests, check-arcs, check-csm, check-map, signoff run, report) | 944 |
| of which signoff's two faults | 692 |

The run of 38fe531 with the whole current-source set took 3879 s (library 1086 s, fit and playback 1893 s, `make check` 899 s, faults 658 s). The largest parts left are the characterisation of o311ai_1 and the faults, each of which builds the tool afresh in signoff's copy of the project.

## Characterisation budget

`make bench` measures each cell from an empty cache. The two-job run was of commit 38fe531, pinned to cores 2 and 3 while the CI run of that commit used cores 0 and 1. The eight-job run was of commit 58cec25 on an otherwise idle machine, and it shows the same characterisation as 38fe531, because no change between them touches it. In that run, `ps` showed the ngspice runs at about 55% of a core each.

| cell | tables | points | characterise 2 jobs (s) | characterise 8 jobs (s) | fit 2 / 8 jobs (s) | playback 2 / 8 jobs (s) |
|---|---|---|---|---|---|---|
| nand4_2 | 8 | 1728 | 154.3 | 55.5 | 112.2 / 47.1 | 80.6 / 20.2 |
| buf_8 | 2 | 332 | 41.1 | 35.5 | 40.9 / 41.0 | 11.0 / 6.0 |
| inv_1 | 2 | 666 | 13.9 | 15.7 | 14.9 / 17.5 | 4.3 / 2.2 |
| a2bb2o_1 | 24 | 2880 | 166.6 | 67.6 | 360.3 / 115.7 | 227.4 / 61.4 |
| mux2i_1 | 12 | 2696 | 164.2 | 66.2 | 147.9 / 92.3 | 233.0 / 43.4 |
| o311ai_1 | 34 | 6721 | 361.5 | 107.2 | 280.2 / 90.7 | 405.5 / 103.0 |
| all | 82 | 15023 | 901.6 | 347.7 | 956.4 / 404.3 | 961.8 / 236.2 |

Characterisation takes 15.0 minutes on two cores, at the plan's budget of 15, and 5.8 minutes on eight, 1.8 minutes (45%) past the plan's 4. The six cells take 15023 points in 82 tables, 183 a table, against the plan's 145. Before refinement the base grids and their centre probes are 85 points a table, 6970 in all. The refined grids hold 12880 grid and probe points, and the other 2143 simulated points, the maximum-load runs among them, are not in the final grids. Most of the growth is in o311ai_1, whose B1 and C1 pairs have seven states each, so 28 of its 34 tables take the refined grids of those two pairs (10 to 12 input transitions by 8 to 10 loads), and in mux2i_1, whose A0 and A1 cell_fall tables refine to 13 by 12. buf_8 and inv_1 took about as long on eight jobs as on two.
