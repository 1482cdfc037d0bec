# Current-source model at tt, single source

These figures come from one run of `.ci/run` on a fresh clone of commit 4afaa71, pinned to two cores (`taskset -c 0,1`) with an empty HOME, on 2026-12-20. The tables of fits and playback are printed by `make report` in that run from `build/cells/tt/*/csm.json` and `playback.csv`. The hand-check figures come from `ctest -V` on the same commit, and the run times per step from `make bench` on the same commit on the 8-core machine.

The run ended with SIGNOFF OPEN, 241 of 241 unit tests passed, and `make check-csm` found every written model within its bound and every other model on `signoff/pending`.

## Models

Every arc, state and edge of inv_1, nand4_2 and buf_8 has a model. The six that take the single source are written to `csm.sp`. nand4_2 B, C and D take the chain form in both edges, which is not built yet, so their six models stand on `signoff/pending`.

| cell | model | class | played back | worst delay error (%) | worst slew error (%) | worst delay error, input through 10 kohm (%) |
|---|---|---|---|---|---|---|
| inv_1 | A->Y/always/rise | single/1 | 25 of 25 | -0.81 (exp_20p, c2f) | +1.77 (slow_fast, c2f) | -0.11 |
| inv_1 | A->Y/always/fall | single/1 | 25 of 25 | +0.60 (exp_20p, pi_1k) | +0.73 (exp_300p, c2f) | +0.33 |
| nand4_2 | A->Y/B&C&D/rise | single/1 | 25 of 25 | +0.78 (exp_20p, pi_1k) | +3.58 (exp_20p, c2f) | -0.19 |
| nand4_2 | A->Y/B&C&D/fall | single/1 | 25 of 25 | +0.74 (exp_20p, c40f) | -0.74 (slow_fast, pi_1k) | -0.48 |
| buf_8 | A->X/always/rise | single/1 | 25 of 25 | +1.31 (fast_slow, pi_1k) | +4.35 (fast_slow, c2f) | +0.53 |
| buf_8 | A->X/always/fall | single/1 | 25 of 25 | -0.37 (exp_20p, c2f) | +4.42 (fast_slow, c10f) | -0.06 |

The edge named in a model is the input's. The largest slew errors sit at the smallest loads on buf_8, where the 2 ps floor of the bound applies (+4.42% is +2.38 ps on 53.7 ps).

| class | points | passed | worst delay error (%) | worst slew error (%) |
|---|---|---|---|---|
| single/1 | 150 | 150 | +1.31 | +4.42 |

## Playback histograms

Model against the extracted netlist, 150 points of 6 models, none of them seen by the fit:

```
Delay, (model - netlist) / netlist:
       .. -20  %      0 
   -20 .. -10  %      0 
   -10 .. -5   %      0 
    -5 .. -2   %      0 
    -2 .. -1   %      0 
    -1 .. 0    %     43 #################
     0 .. 1    %    101 ########################################
     1 .. 2    %      6 ##
     2 .. 5    %      0 
     5 .. 10   %      0 
    10 .. 20   %      0 
    20 ..      %      0 
  150 of 150 points within the bound, 0 without a measure
  worst delay error +1.31% (+2.97 ps) at sky130_fd_sc_hd__buf_8__csm__A__X__s0__rise, shape fast_slow, load pi_1k

Slew, (model - netlist) / netlist:
       .. -20  %      0 
   -20 .. -10  %      0 
   -10 .. -5   %      0 
    -5 .. -2   %      0 
    -2 .. -1   %      0 
    -1 .. 0    %     26 ###############
     0 .. 1    %     70 ########################################
     1 .. 2    %     24 ##############
     2 .. 5    %     30 #################
     5 .. 10   %      0 
    10 .. 20   %      0 
    20 ..      %      0 
  150 of 150 points within the bound, 0 without a measure
  worst slew error +4.42% (+2.38 ps) at sky130_fd_sc_hd__buf_8__csm__A__X__s0__fall, shape fast_slow, load c10f
```

## Fits

Single-source laws against their own stage sweeps, each with the current-limit factor. The worst error is taken over the sweep points above 30% of the peak current. Their n is a fitting figure.

| cell | model | stage | network | n | ID0 (uA) | rms (%) | worst (%) |
|---|---|---|---|---|---|---|---|
| inv_1 | A->Y rise | 0 | pull-down | 1.75 | 706.1 | 1.59 | +3.70 |
| inv_1 | A->Y rise | 0 | pull-up | 1.63 | 196.8 | 1.34 | +4.63 |
| inv_1 | A->Y fall | 0 | pull-down | 1.94 | 912.3 | 1.39 | +3.43 |
| inv_1 | A->Y fall | 0 | pull-up | 1.89 | 206.1 | 1.88 | +4.47 |
| nand4_2 | A->Y rise | 0 | pull-down | 2.09 | 953.8 | 1.53 | +3.04 |
| nand4_2 | A->Y rise | 0 | pull-up | 1.64 | 392.4 | 1.33 | +4.61 |
| nand4_2 | A->Y fall | 0 | pull-down | 2.25 | 1253.5 | 1.96 | +4.06 |
| nand4_2 | A->Y fall | 0 | pull-up | 1.96 | 450.2 | 1.88 | +4.46 |
| buf_8 | A->X rise | 0 | pull-down | 1.75 | 2118.2 | 1.59 | +3.70 |
| buf_8 | A->X rise | 0 | pull-up | 1.63 | 590.5 | 1.34 | +4.63 |
| buf_8 | A->X rise | 1 | pull-down | 1.94 | 7303.0 | 1.39 | +3.43 |
| buf_8 | A->X rise | 1 | pull-up | 1.90 | 1661.1 | 1.88 | +4.46 |
| buf_8 | A->X fall | 0 | pull-down | 1.94 | 2736.9 | 1.39 | +3.43 |
| buf_8 | A->X fall | 0 | pull-up | 1.89 | 620.5 | 1.88 | +4.46 |
| buf_8 | A->X fall | 1 | pull-down | 1.75 | 5654.2 | 1.59 | +3.70 |
| buf_8 | A->X fall | 1 | pull-up | 1.63 | 1576.0 | 1.34 | +4.62 |

Device laws against their in-place sweeps (gate and top end swept, bottom end 0 to 0.9 V from its rail). Every device of the three cells has 0.65 um NMOS or 1.0 um PMOS fingers, so all fits agree but for ID0, which scales with the fingers.

| device | n | two-point n | VTH0 (V) | gamma (V^0.5) | rms (%) | worst (%) | ID0 (uA) |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 1.18 | 1.07 | 0.847 | 0.289 | 1.01 | +3.44 | 306.3 (inv_1), 612.7 (nand4_2, each of A to D), 919.0 and 2450.7 (buf_8) |
| pfet_01v8_hvt | 1.34 | 1.32 | 0.965 | 0.289 | 1.02 | +5.07 | 137.7 (inv_1), 275.4 (nand4_2), 413.1 and 1101.5 (buf_8) |

Compound law of each position of nand4_2's pull-down stack, for the study. ID0 is held at the network's current at Vgs = Vds = VDD (188.7 uA at every position), and a parameter that ended on its bound is marked and is no measurement. Positions 2 to 4 need n below 0.8, so their n and lambda tell nothing, and their worst errors show that one compound law does not describe a far position.

| input | position | n | VD0 (V) | lambda (1/V) | rms (%) | worst (%) |
|---|---|---|---|---|---|---|
| A | 1 | 0.97 | 0.954 | 0.009 | 2.87 | +4.87 |
| B | 2 | 0.80 (at bound) | 0.975 | 0.000 (at bound) | 5.03 | -7.76 |
| C | 3 | 0.80 (at bound) | 0.956 | 0.000 (at bound) | 9.24 | -19.53 |
| D | 4 | 0.80 (at bound) | 0.943 | 0.000 (at bound) | 14.60 | -30.98 |

## Hand checks

| check | figure | bound |
|---|---|---|
| n of nfet_01v8 against the paper's two-point n | 1.179 against 1.070 (+10.2%) | 15% |
| n of pfet_01v8_hvt against the paper's two-point n | 1.341 against 1.324 (+1.3%) | 15% |
| closed-form delay of inv_1, 0.6 ns ramp, 50 fF, NMOS law | 291.1 ps against 307.5 ps in ngspice (-5.3%) | 10% |
| the same with the PMOS law (swapped edge) | 506.3 ps (+64.6%) | must miss by more than 20% |

## Run time

The whole `.ci/run` took 1296 s on two cores, against the 45 minutes of the plan.

| part | time (s) |
|---|---|
| library: extraction, recognition, characterisation | 347 |
| current-source fit and playback | 193 |
| make check: unit tests, check-arcs, check-csm, signoff run with its fault, report | 755 |

Within `make check`, signoff's fault check took 481 s, most of it rebuilding the tool in the copy.

Playback rates on two cores, from the same run (each side's points over its wall time, model and netlist decks in one pool):

| cell | netlist points a second | model points a second |
|---|---|---|
| inv_1 | 22.7 | 3.4 |
| nand4_2 | 8.5 | 4.3 |
| buf_8 | 7.4 | 1.2 |

The models run slower than the netlist. One model deck of buf_8 (a shape with its five loads, one thread) took 12.8 s as written and 7.6 s with its capacitance B-sources, each a sum of 19 pwl() hats by 19-point rows, replaced by fixed capacitors, in a run made for this report and not kept. The capacitance tables thus take about 40% of a model's time. At these rates the 150 model points took 69 s of the 193 s, and the netlist points 15 s.

`make bench`, from an empty cache:

| parallel runs | cell | characterise (s) | fit (s) | playback (s) |
|---|---|---|---|---|
| 2 (`taskset -c 0,1`) | nand4_2 | 119.3 | 40.4 | 16.5 |
| 2 | buf_8 | 32.2 | 39.5 | 47.5 |
| 2 | inv_1 | 14.9 | 13.7 | 14.3 |
| 8 | nand4_2 | 47.6 | 23.7 | 6.3 |
| 8 | buf_8 | 21.5 | 26.6 | 17.7 |
| 8 | inv_1 | 11.6 | 15.4 | 6.0 |

The largest single process was 44 MB.
