# Netlists of the cell analysis steps

Each subcircuit is small enough to read whole, and `tests/unit/test_cell_logic.cpp` runs the steps of the cell analysis on it one at a time.

`faults.spice` holds one fault per subcircuit. The error names the `.subckt` line.

| subcircuit | fault | step that refuses it |
|---|---|---|
| `no_nwell` | no VPB port | start |
| `bulk_port` | port B is only a bulk | pins |
| `seven_inputs` | seven inputs, one more than supported | pins |
| `undriven_gate` | a gate net that no stage drives | stage connection |
| `dead_stage` | a stage output that reaches no gate and no port | order |
| `floating_gate` | a net with no pull-up that drives a gate | functions |

`shapes.spice` holds cells that pass every step.

| subcircuit | shape |
|---|---|
| `pair_xy`, `pair_yx` | two inverters at the same level, with the output ports in either order |
| `chain_output_first`, `chain_input_first` | buffers whose inner net sorts after or before the output |
| `decap` | an inverter with one decoupling device of each polarity |
| `six_inputs` | NAND of six inputs |
