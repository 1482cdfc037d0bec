# ebufn_2 at tt

The CI figures come from one run of `.ci/run` on a fresh clone of commit 8965335, pinned to two cores (`taskset -c 0,1`) with an empty HOME, on 2026-12-20. That run ended with exit status 0 and SIGNOFF OPEN. It fits and plays back the CI list only. The figures for every current-source model come from `make playback` of the same commit outside CI, on six other cores of the machine (`taskset -c 2-7`, 14.8 minutes with every model fitted afresh). Later commits change only documents and the Makefile's use of ccache.

## Library

The tt library holds all seven cells. Only the ss and ff corners keep signoff's liberty check open, and its items for the seven cells at tt all pass.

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

ebufn_2 has seven timing groups: A to Z, and for TE_B to Z a conditional `three_state_enable` and `three_state_disable` arc for each level of A with one arc of each type without a condition. `make check-arcs` found all 58 arcs of the library, 22 of them also in the kit's Liberty. signoff passed its items of logic (7 of 7), reference, lock and rebuilt.

ebufn_2's median is the highest of the seven, and it takes the library from 6.06% to 6.28%. Most of it comes from the rise tables and the load index. Our Z capacitance with the driver off is 5.06 fF against the kit's 2.75 fF, so at the same index our tables place 2.3 fF less than the kit's, and the PMOS path of our extraction has about 8% less slope of delay against load (7.84 against 8.54 ps/fF for A to Z rise between the 48 and 82 fF columns).

## Capacitances

| pin | ours (fF) | kit (fF) |
|---|---|---|
| A | 2.004 | 1.818 |
| TE_B | 4.183 | 4.083 |
| Z, driver off | 5.06 | 2.75 |

A and TE_B passed signoff's charge-over-swing items (TE_B 4.169 to 4.179 fF in its runs). signoff does not simulate Z's capacitance. Z's is the larger of the means with A at 0 (4.41 fF) and A at 1 (5.06 fF), and `OffCapacitance.AgreesWithAcAnalysis` holds it against AC capacitance integrated over Z's levels (5.12 fF with A at 1).

## Tables against the kit

From `tools/three_state_report.py` in the CI run's `make report`. The timed tables are those signoff compares with the kit. The disable tables it does not compare, so they are held against the kit's at its own input transitions, which are rows of ours.

| arc | timing type | table | entries | median abs error (%) | entries over 10% |
|---|---|---|---|---|---|
| A-Z | combinational | cell_fall | 54 | 3.62 | 4 |
| A-Z | combinational | cell_rise | 54 | 12.26 | 46 |
| A-Z | combinational | fall_transition | 54 | 10.23 | 28 |
| A-Z | combinational | rise_transition | 54 | 17.89 | 54 |
| TE_B-Z | three_state_enable | cell_fall | 77 | 4.30 | 17 |
| TE_B-Z | three_state_enable | cell_rise | 77 | 11.21 | 48 |
| TE_B-Z | three_state_enable | fall_transition | 77 | 13.33 | 53 |
| TE_B-Z | three_state_enable | rise_transition | 77 | 17.13 | 76 |
| TE_B-Z | three_state_disable | cell_fall (1 to Z) | 49 | 14.37 | 31 |
| TE_B-Z | three_state_disable | cell_rise (0 to Z) | 49 | 2.92 | 14 |

The conditional enable tables are the same as those without a condition, because each edge has one state. With the disable tables, ebufn_2's median is 11.63% over 930 entries. The 1-to-Z table agrees with the kit at fast inputs (36.2 against 37.4 ps at 10 ps) and parts from it at slow ones, where the kit's entries change with load and ours, from a held output, cannot.

## What signoff checks

signoff places the whole load index at Z beside the capacitance that the netlist holds, so 17 of ebufn_2's 24 delay and slew items missed in the CI run, by up to 43% at light loads. Run again at those points with the index less Z's capacitance placed, all 17 agreed with the tables within 1.1% (`doc/method.md`, "What signoff checks"). It does not simulate `three_state_disable` entries. Both stand on `signoff/pending` as `tool:` rows. `make check-three-state` runs two points for each of the six states and edges of ebufn_2's arcs with decks of its own, and all 20 figures (delay and transition of A to Z and of the enable arcs, delay of the disable arcs) were within 5% or 2 ps in the CI run.

## Current-source model

ebufn_2 has six models. Two pass at every point and are written to `csm.sp`, and four miss and stand on `signoff/pending` with their worst points.

| model | class | points within bound | worst delay or release error | worst slew error |
|---|---|---|---|---|
| A to Z rise | single/1 | 21 of 25 | +2.32% (fast_slow, c10f) | +8.06%, +5.84 ps (fast_slow, c2f) |
| A to Z fall | single/1 | 25 of 25 | +1.01% (exp_20p, c40f) | +4.68% (fast_slow, c2f) |
| enable, A low (Z falls) | chain/2+ | 16 of 25 | -1.83% (exp_20p, pi_1k) | -8.05%, -4.43 ps (slow_fast, c10f) |
| enable, A high (Z rises) | chain/2+ | 21 of 25 | +2.76% (fast_slow, c2f) | -7.68%, -4.15 ps (slow_fast, c2f) |
| disable, A low (0 to Z) | chain/2+ | 5 of 5 | +2.42%, +3.14 ps (fast_slow) | - |
| disable, A high (1 to Z) | chain/2+ | 3 of 5 | -9.14%, -5.06 ps (slow_fast) | - |

A disable model is played back at one point a shape, with Z held at VDD/2. The enable models miss because the netlist's a_27_47# is kicked by the output edge through the gates of the data devices, which the model ties to a rail. The disable model with A high misses on the slow part of the two-slope inputs, where the device laws are weakest. The cause of A to Z rise was not found. `doc/method.md` ("Models that miss") gives the runs.

The whole set now has 88 models, 79 written and 9 on `signoff/pending`. The changes of this step held the other cells' results: nand4_2, mux2i_1 and o311ai_1 miss with the same five models and figures as before, and a2bb2o_1's 24 models pass.

| class | timing type | points | passed | worst delay or release error (%) | worst slew error (%) |
|---|---|---|---|---|---|
| chain/1 | combinational | 825 | 825 | +4.37 | +4.19 |
| chain/2+ | combinational | 775 | 768 | +5.94 | -8.17 |
| chain/2+ | three_state_enable | 50 | 37 | +2.76 | -8.05 |
| chain/2+ | three_state_disable | 10 | 8 | -30.61 (-1.64 ps, within 2 ps) | - |
| single/1 | combinational | 500 | 496 | +2.31 | +8.06 |

The worst release is picked by percent, so a release of 5 ps at exp_300p, where 1.64 ps is within the 2 ps floor, stands first. The CI list ran 40 of the 88 models (980 points): 35 written, 5 pending and 48 printed as outside the list.

## CI time

| phase | seconds |
|---|---|
| dependencies | 0 |
| library (extraction, recognition, characterisation) | 1217 |
| current-source fit and playback | 1297 |
| make check (unit tests, checks, signoff run, report) | 771 |
| all | 3285 (54.8 minutes) |

The run of 58cec25 with six cells took 3184 s. ebufn_2 added about 60 s of characterisation and four CI models. ccache and the hash of the tool, both used from this step on, took signoff's faults from 692 s to 450 s. Of those 450 s, about 320 s went to the two copies that signoff runs each fault's command in without the fault, which compiled the tool with no hit in the cache that the CI's own build had filled. Moving ccache's folder into `build/`, so that each copy takes it along, made it worse: a two-core CI run of that commit (28e88d8) took 3645 s, 45 s past the specification's 60 minutes, with every copy compiling without a hit and the faults at 831 s. That change was reverted (56e48bd), which returns CI to the configuration measured here. CI is within the specification's 60 minutes by about 5 minutes, and past the plan's 45.
