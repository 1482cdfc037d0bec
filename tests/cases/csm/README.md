# Playback test models

`inv_1/` holds a model list and a model file for the playback tests. Both models put the extracted inv_1 behind the model ports (`in out vpwr vgnd`), so they need the kit models and the netlist, whose paths a test fills into the `{{MODEL_FILE}}` and `{{NETLIST}}` fields of `csm_fitted.sp`.

| model | key | contents | expected |
|---|---|---|---|
| `inv_1_a_rise` | `csm:sky130_fd_sc_hd__inv_1/A->Y/always/rise` | the extracted cell | every point equal to the netlist |
| `inv_1_a_fall` | `csm:sky130_fd_sc_hd__inv_1/A->Y/always/fall` | the extracted cell with 10 fF more at its output | every point a miss |

`inv_1/nldm.json` gives playback its time step and stop time. It was written by `stackarc characterise` for the extracted inv_1 at tt with `slew_max_ns = 1.0`, at a time when a negative cell delay failed its point, because with 1.5 ns the rise arc then failed at 1.5 ns and 0.5 fF (-22 ps). Playback reads only its transition tables, which cover every playback point with either grid.

`ebufn_2/` holds the three-state cases. `csm_fitted.sp` and `csm.json` hold two models of TE_B to Z with A high, whose test keeps one at a time. Their file also needs the `{{DELAY}}` field.

| model | key | contents | expected |
|---|---|---|---|
| `ebufn_2_enable` | `csm:sky130_fd_sc_hd__ebufn_2/TE_B->Z/A/fall` | the extracted cell | every point equal to the netlist |
| `ebufn_2_disable` | `csm:sky130_fd_sc_hd__ebufn_2/TE_B->Z/A/rise` | the extracted cell behind an ideal delay line of `{{DELAY}}` on TE_B | its release that much late |

`release_rc.sp` is a second file for the disable key. Its current is 100 uS times the output voltage less a node that, once the input passes VDD/2, settles with a time constant of 100 ps to 1 - `{{FLOOR}}` of the output voltage. The current thus falls from its start toward `{{FLOOR}}` of it, and with a floor of 0.05 it reaches 10% after 100 ps times ln 19.

`enable_fall_model.sp` is the model of TE_B to Z with A low (Z falling) as `stackarc fit` wrote it into `csm_fitted.sp` for the extracted ebufn_2 at tt, with a floor on each of its nodes. Its test runs it as written and with the floor on its node between stages (`Rfloor_s1`) taken out.

`ebufn_2/nldm.json` has the shape that `stackarc characterise` will write for ebufn_2, with Z's `capacitance` (driver off), an enable group and a disable group. Its tables are made up for these tests and set only the time steps and stop times.

`o311ai_1/csm.json` is the fit of the extracted o311ai_1 at tt that `stackarc fit` wrote at commit b7fe16e, cut by `tools/cut_csm_models.py` to the model of C1 rising with A1, A2 and B1 high (`sky130_fd_sc_hd__o311ai_1__csm__C1__Y__s2__rise`). Its test reads the model back and has the model writer write it, so that the written text follows the writer.
