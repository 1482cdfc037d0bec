# Current-source model at tt

These figures come from one run of `.ci/run` on a fresh clone of commit 1bf5d20, pinned to two cores (`taskset -c 0,1`) with an empty HOME, on 2026-12-20. The tables of fits and playback are printed by `make report` in that run from `build/cells/tt/*/csm.json` and `playback.csv`. The run ended with exit status 0 and SIGNOFF OPEN. All 252 unit tests passed, signoff's two faults were caught, and `make check-csm` found every written model within its bound and every other model on `signoff/pending`. The hand-check figures and the rest states come from `unit_tests` on the same code, and the chain speed from a separate run named below.

## Models

Every arc, state and edge of inv_1, nand4_2 and buf_8 has a model. inv_1, buf_8 and nand4_2 A take the single source. nand4_2 B, C and D take the chain form in both edges. Ten models are written to `csm.sp`. nand4_2 C and D rising miss at a slow-then-fast input into 2 fF and stand on `signoff/pending` with their errors.

| cell | model | class | points within bound | worst delay error (%) | worst slew error (%) |
|---|---|---|---|---|---|
| inv_1 | A->Y/always/rise | single/1 | 25 of 25 | -0.81 (exp_20p, c2f) | +1.77 (slow_fast, c2f) |
| inv_1 | A->Y/always/fall | single/1 | 25 of 25 | +0.60 (exp_20p, pi_1k) | +0.73 (exp_300p, c2f) |
| nand4_2 | A->Y/B&C&D/rise | single/1 | 25 of 25 | +0.78 (exp_20p, pi_1k) | +3.59 (exp_20p, c2f) |
| nand4_2 | A->Y/B&C&D/fall | single/1 | 25 of 25 | +0.74 (exp_20p, c40f) | -0.74 (slow_fast, pi_1k) |
| nand4_2 | B->Y/A&C&D/rise | chain/2+ | 25 of 25 | +3.18 (fast_slow, c2f) | -3.74 (slow_fast, c2f) |
| nand4_2 | B->Y/A&C&D/fall | chain/1 | 25 of 25 | -0.76 (fast_slow, c2f) | +3.12 (exp_80p, c2f) |
| nand4_2 | C->Y/A&B&D/rise | chain/2+ | 24 of 25, left out | +4.17 (fast_slow, c2f) | -5.21 (slow_fast, c2f) |
| nand4_2 | C->Y/A&B&D/fall | chain/1 | 25 of 25 | -0.53 (fast_slow, c2f) | +2.69 (exp_80p, c2f) |
| nand4_2 | D->Y/A&B&C/rise | chain/2+ | 22 of 25, left out | +5.94 (fast_slow, c2f) | -8.17 (slow_fast, c2f) |
| nand4_2 | D->Y/A&B&C/fall | chain/1 | 25 of 25 | -0.71 (fast_slow, c2f) | +2.57 (exp_300p, c2f) |
| buf_8 | A->X/always/rise | single/1 | 25 of 25 | +1.30 (fast_slow, pi_1k) | +4.30 (fast_slow, c2f) |
| buf_8 | A->X/always/fall | single/1 | 25 of 25 | -0.35 (exp_20p, c2f) | +4.43 (fast_slow, c10f) |

The edge named in a model is the input's. The bound is 5% or 2 ps for every class; no class takes a wider bound.

| class | points | passed | worst delay error (%) | worst slew error (%) |
|---|---|---|---|---|
| chain/1 | 75 | 75 | -0.76 | +3.12 |
| chain/2+ | 75 | 71 | +5.94 | -8.17 |
| single/1 | 150 | 150 | +1.30 | +4.43 |

The four misses of chain/2+ are all at 2 fF or 10 fF with an input that spends a nanosecond on one slope (C rising slow-then-fast at 2 fF, D rising fast-then-slow at 2 fF and slow-then-fast at 2 and 10 fF). There the model's output starts to fall late and then falls fast. The device laws are 12 to 18% weak near threshold with the source at 0.9 V (A's law at Vgs = 0.9 V, Vds 0.5 to 0.9 V, against the same device in place), where the upper devices of the stack sit while a slow input creeps, but scaling those laws up by 15% in a copy of the D rising model moved the delay and not the slew, so that is not the whole cause. The cause is not found.

## D-to-A delay ratio

nand4_2's delay with D switching over its delay with A switching, at the same point, from the netlist and from the models (D rising is not written, its model figures come from its playback):

| input edge | point | netlist A (ps) | netlist D (ps) | netlist D/A | model D/A |
|---|---|---|---|---|---|
| rise | exp_20p, 2 fF | 55.09 | 82.36 | 1.495 | 1.499 |
| rise | exp_300p, 40 fF | 403.00 | 356.24 | 0.884 | 0.890 |
| fall | exp_20p, 2 fF | 53.87 | 81.34 | 1.510 | 1.513 |
| fall | exp_300p, 40 fF | 436.27 | 480.06 | 1.100 | 1.101 |

With a fast input into a small load the far input is half as slow again, because its edge must first discharge (or, falling, charge) the three inner nets. With a slow input into 40 fF a rising D is faster than a rising A. The switching device then limits the current, and at the bottom of the stack its source sits at ground, while A's source rises with the current through B, C and D, which cuts its gate drive and adds body effect.

## Playback histograms

Model against the extracted netlist, 300 points of 12 models, none of them seen by the fit:

```
Delay, (model - netlist) / netlist:
       .. -20  %      0 
   -20 .. -10  %      0 
   -10 .. -5   %      0 
    -5 .. -2   %      0 
    -2 .. -1   %      0 
    -1 .. 0    %    112 ############################
     0 .. 1    %    160 ########################################
     1 .. 2    %     20 #####
     2 .. 5    %      6 ##
     5 .. 10   %      2 
    10 .. 20   %      0 
    20 ..      %      0 
  298 of 300 points within the bound, 0 without a measure
  worst delay error +5.94% (+9.47 ps) at sky130_fd_sc_hd__nand4_2__csm__D__Y__s0__rise, shape fast_slow, load c2f

Slew, (model - netlist) / netlist:
       .. -20  %      0 
   -20 .. -10  %      0 
   -10 .. -5   %      4 ##
    -5 .. -2   %     29 #############
    -2 .. -1   %     50 ######################
    -1 .. 0    %     42 ###################
     0 .. 1    %     89 ########################################
     1 .. 2    %     50 ######################
     2 .. 5    %     36 ################
     5 .. 10   %      0 
    10 .. 20   %      0 
    20 ..      %      0 
  296 of 300 points within the bound, 0 without a measure
  worst slew error -8.17% (-9.00 ps) at sky130_fd_sc_hd__nand4_2__csm__D__Y__s0__rise, shape slow_fast, load c2f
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

Device laws against their in-place sweeps (gate and top end swept, bottom end 0 to 1.5 V from its rail), which the chain models use. Every device of the three cells has 0.65 um NMOS or 1.0 um PMOS fingers, so all fits agree but for ID0, which scales with the fingers. The worst error is over the points above 30% of the peak, and the subthreshold points (1e-9 to 1% of the peak) are judged in decades.

| device | n | two-point n | VTH0 (V) | gamma (V^0.5) | eta | eta_b (1/V) | rms (%) | worst (%) | subthreshold rms (decades) | plateau of the subthreshold term (A) |
|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 1.15 | 1.07 | 0.851 | 0.336 | 0.044 | 0.030 | 2.70 | +3.36 to +3.65 | 0.11 to 0.12 | 1.1e-10 |
| pfet_01v8_hvt | 1.33 | 1.32 | 0.961 | 0.329 | 0.035 | 0.020 | 2.37 | +5.29 | 0.13 | 1.3e-13, with sub_vth at its bound of 0 |

In the PMOS laws the subthreshold term ended on a bound with a plateau of 0.13 pA, so their subthreshold current comes from the cut tail of the strong-inversion law. No PMOS inner net is kept in these cells, so no rest state depends on it yet.

The compound law of each position of nand4_2's pull-down stack, for the study, is unchanged from the single-source step: ID0 held at 188.7 uA, and positions B to D end on the lower bound of n with worst errors of -7.76%, -19.53% and -30.98%.

## Rest state

From `FittedModels.ChainRestsWhereTheNetlistRests`, the model's own operating point against the netlist's in the state before the edge:

| model | net | netlist (V) | model (V) |
|---|---|---|---|
| D rising (A, B, C high, D low) | a_471_47# | 1.3797 | 1.3780 |
| | a_277_47# | 1.3451 | 1.3507 |
| | a_27_47# | 1.3355 | 1.3420 |
| C rising (C low) | a_471_47# | 1.3907 | 1.3896 |
| | a_277_47# | 1.3617 | 1.3674 |
| B rising (B low) | a_471_47# | 1.4094 | 1.4100 |

Every other kept net rests within a microvolt of ground on both sides. The worst difference is +6.5 mV against the 20 mV of the test.

## Hand checks

| check | figure | bound |
|---|---|---|
| n of nfet_01v8 against the paper's two-point n | 1.152 against 1.070 (+7.7%) | 15% |
| n of pfet_01v8_hvt against the paper's two-point n | 1.333 against 1.324 (+0.7%) | 15% |
| closed-form delay of inv_1, 0.6 ns ramp, 50 fF, NMOS law | 291.8 ps against 307.5 ps in ngspice (-5.1%) | 10% |
| the same with the PMOS law (swapped edge) | 506.2 ps (+64.6%) | must miss by more than 20% |

## PMOS-exponent fault

signoff applied `tests/faults/pmos_exponent_for_nmos.patch` to a copy, built the models of nand4_2 and ran `make check-csm`, which failed with `missing model`. With the PMOS n of 1.33 in every NMOS device law of the chains, nand4_2 B, C and D rising missed by +33.2%, +36.0% and +39.9% in delay (fast-then-slow input, 2 fF), well past a bound of 10%. The falling chains, whose edge the PMOS carries, still met their bound.

## Run time

The whole `.ci/run` took 1453 s on two cores.

| part | time (s) |
|---|---|
| library: extraction, recognition, characterisation | 344 |
| current-source fit and playback | 234 |
| make check: unit tests, check-arcs, check-csm, signoff run with its two faults, report | 875 |

Within `make check`, signoff's fault check took 650 s for both faults. Playback took 83 s of the 234 s of the fit and playback part, the sum of the two sides' wall times below.

| cell | netlist points | netlist points a second | model points a second |
|---|---|---|---|
| inv_1 | 50 | 25.6 | 16.9 |
| nand4_2 (2 single, 6 chain models) | 200 | 12.1 | 4.5 |
| buf_8 | 50 | 6.4 | 5.5 |

The chain models alone were played back in a separate run of `stackarc playback` on a copy of nand4_2's `csm.json` that marked its two single-source models as not built, with an empty cache, pinned to the other two cores while the CI run above held cores 0 and 1: 150 points ran at 3.2 points a second on the model side against 10.1 on the netlist side.

The model side got faster in this step. Every law and every capacitance table now sits on helper nodes, and each table is written from its singular value decomposition with the terms below 1e-3 of the largest left out. One chain model of nand4_2 then ran a slow-then-fast input in 6 s, against 56 s with each law and table in one B-source expression, in runs made for this step and not kept, and the single-source rates rose from 3.4 to 16.9 points a second for inv_1 and from 1.2 to 5.5 for buf_8 against the report of the single-source step.

`make bench` was not run for this step.
