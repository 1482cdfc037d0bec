# Inputs of the three-state check steps

`tests/unit/test_three_state_check.cpp` reads these files and edits copies of them in memory to make the faults it needs.

| file | content |
|---|---|
| `ebufn_2.arcs.json` | written by `stackarc recognise` from `tests/cases/netlists/sky130_fd_sc_hd__ebufn_2.spice` |
| `inv_1.arcs.json` | written the same way for `sky130_fd_sc_hd__inv_1`, a cell with no three-state output |
| `ebufn_2.nldm.json` | the timing groups and pins of a characterised ebufn_2, with 3 by 3 tables of made-up values |
| `inv_1.nldm.json` | an NLDM file of inv_1 with no pins and no timing groups |

The table values are not timing data. Every entry of a table differs from the others, so a point read from the wrong row or column shows.
