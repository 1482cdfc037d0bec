# Netlists that recognition must refuse

Each file holds one small subcircuit with a single fault, and the unit tests of the netlist reader and of the recognise command expect the error that names it.

| file | fault | line named |
|---|---|---|
| `garbled_line.spice` | a length that is not a number | 4 |
| `truncated.spice` | no `.ends` | 6, the last line |
| `unknown_model.spice` | a FET model outside the supported sky130_fd_pr set | 4 |
| `unused_port.spice` | port B touches only a capacitor | 3, the `.subckt` line |
| `conflict.spice` | pull-up and pull-down both conduct for A=0 B=1 | 3 |
| `loop.spice` | two stages drive each other's gates | 3 |

A missing subcircuit is tested by asking `sky130_fd_sc_hd__inv_1.spice` in `tests/cases/netlists/` for a cell that it does not hold.
