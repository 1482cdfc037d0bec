# Playback test models

`inv_1/` holds a model list and a model file for the playback tests. Both models put the extracted inv_1 behind the model ports (`in out vpwr vgnd`), so they need the kit models and the netlist, whose paths a test fills into the `{{MODEL_FILE}}` and `{{NETLIST}}` fields of `csm_fitted.sp`.

| model | key | contents | expected |
|---|---|---|---|
| `inv_1_a_rise` | `csm:sky130_fd_sc_hd__inv_1/A->Y/always/rise` | the extracted cell | every point equal to the netlist |
| `inv_1_a_fall` | `csm:sky130_fd_sc_hd__inv_1/A->Y/always/fall` | the extracted cell with 10 fF more at its output | every point a miss |

`inv_1/nldm.json` gives playback its time step and stop time. It was written by `stackarc characterise` for the extracted inv_1 at tt with `slew_max_ns = 1.0`, at a time when a negative cell delay failed its point, because with 1.5 ns the rise arc then failed at 1.5 ns and 0.5 fF (-22 ps). Playback reads only its transition tables, which cover every playback point with either grid.
