# First cells at tt

These figures come from one run of `.ci/run` on a fresh clone of commit 04bb354, pinned to two cores (`taskset -c 0,1`), on 2026-12-19. The histograms are printed by `make report` from that run's `build/signoff/stackarc/models/reference.tt.csv` and `report.json`. The run times come from `make bench` on the same commit.

## Sign-off

`signoff run signoff/stackarc.toml` ended with SIGNOFF OPEN, so the library is not signed off yet. Every failing item stands on `signoff/pending`.

| check | result |
|---|---|
| lock | pass, 3 of 3 |
| rebuilt | pass, 1 of 1 (committed `liberty/tt/stackarc_tt.lib` against the fresh build) |
| logic | pass, 2 of 2 |
| reference | pass, kit median 3.51% against the bound of 10% |
| arcs | pass, 45 of 45 (delay and slew on and between grid points, pin capacitance) |
| faults | pass, 1 of 1 (`controlling_side_input`, caught by `make check-arcs`) |
| liberty | open, 10 of 17: the five cells not characterised yet and the ss and ff corners |

## Median error against the kit

| cell | points | median error (%) |
|---|---|---|
| sky130_fd_sc_hd__nand4_2 | 1516 | 3.29 |
| sky130_fd_sc_hd__buf_8 | 322 | 7.70 |
| library | 1838 | 3.51 |

Most of our delays and slews are below the kit's: 1224 of the 1838 points, of which 1106 lie 1 to 20% under the kit's value. At the other end, 13 points lie 10 to 20% over it. The library median equals signoff's own figure (`kit_median_error_tt_extracted_pct` = 3.509).

Against signoff's direct ngspice runs, the worst of the 40 table items is +2.10% (nand4_2 B to Y fall transition, between grid points). All 40 are within 5%.

## Run time

`make bench` characterises both cells from an empty cache.

| parallel runs | cores | nand4_2 (s) | buf_8 (s) | both (s) | points |
|---|---|---|---|---|---|
| 2 | 2 (`taskset -c 0,1`) | 80.1 | 23.7 | 104.1 | 1728 + 332 |
| 8 | 8 | 29.5 | 13.0 | 42.8 | 1728 + 332 |

The largest single process was 38 MB, so two parallel runs stay near 100 MB. The whole `.ci/run` took 359 s on two cores. The refinement took the ten grids to between 8 and 11 points an axis, in 10 tables.
