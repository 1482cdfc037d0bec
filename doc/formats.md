# Intermediate files

Each step of the flow reads and writes JSON. Times are in ns, capacitances in pF and voltages in V, the units of the written library.

## arcs.json

Written by `stackarc recognise` for one cell.

| key | contents |
|---|---|
| `cell` | subcircuit name |
| `netlist` | path of the extracted netlist that was read |
| `ports` | port names in the subcircuit's order |
| `power`, `ground`, `nwell`, `pwell` | rail and bulk port names (VPWR, VGND, VPB, VNB) |
| `inputs` | signal input pins in port order |
| `outputs` | list of `{pin, function, three_state}`; `three_state` is the Liberty condition under which the pin floats, or null |
| `truth_table` | per output pin, a string with one character (`0`, `1`, `Z`) per input row; in row r, input k of `inputs` has the value (r >> k) & 1 |
| `stages` | list of `{id, inputs, outputs, nmos, pmos}`: gate nets, output nets and device group counts of each channel-connected component, ordered from inputs to outputs |
| `arcs` | list of arcs, below |

An arc is one (related_pin, pin, timing_type):

| key | contents |
|---|---|
| `related_pin`, `pin` | input and output pin |
| `timing_type` | `combinational`, `three_state_enable` or `three_state_disable` |
| `states` | the sensitising side states, below |

A state:

| key | contents |
|---|---|
| `side` | object from each other input pin to 0 or 1 |
| `when` | Liberty condition of the state (`B&C&!D`), or null for a cell with one input |
| `sdf_cond` | SDF condition of the state (`B == 1'b1 && C == 1'b1 && D == 1'b0`) |
| `timing_sense` | `positive_unate` or `negative_unate` in this state |
| `edges` | one entry for each input edge, below |

An edge:

| key | contents |
|---|---|
| `input` | `rise` or `fall` of the related pin |
| `output` | `rise` or `fall`, named as Liberty names the tables: an enable edge by the level that the pin goes to from Z, a disable edge by the level that it leaves (1 to Z is `fall`) |
| `chain` | stages whose outputs change, from the input to the pin in signal order, with any stage whose changing output gates one of them (a stage's `switching_input` is then the arc's input or an earlier stage's output): `{stage, output, switching_input, network, depth, position}`. `network` is `pulldown` or `pullup`, the path that turns on, or for a disable edge the path that turns off. `depth` is the number of device groups in series on it and `position` that of the switching input counted from the stage output (1 is next to the output) |

## nldm.json

Written by `stackarc characterise` for one cell and corner.

| key | contents |
|---|---|
| `cell`, `corner`, `area` | cell name, corner name, area in um2 |
| `pins` | object from pin name to `{direction, capacitance, rise_capacitance, fall_capacitance}` for inputs and `{direction, function, three_state, max_capacitance}` for outputs. A three-state output also has `capacitance`, measured with the driver off |
| `arcs` | timing groups as they are written to Liberty, below |
| `failures` | list of `{related_pin, pin, timing_type, when, reason, run_folder}` for arcs that could not be characterised, also written to `failures.json` beside it |
| `refinement` | for each pin pair and input edge, the final grid size, the number of rounds and the worst centre error over its bound |
| `tables`, `simulated_points` | state-edge tables and points simulated in this run (cached decks not counted) |

A timing group holds `related_pin`, `pin`, `timing_type`, `timing_sense`, `when` and `sdf_cond` (both null for the arc without a condition), and the tables `cell_rise`, `rise_transition`, `cell_fall`, `fall_transition` where they exist. A table is `{index_1, index_2, values}`, with index_1 the input transition (ns), index_2 the total output load (pF) and values[i][j] at (index_1[i], index_2[j]). A bare number is a scalar table (the disable arcs' transitions).

## csm.json

Written by `stackarc fit` for one cell and corner, beside `csm_fitted.sp`. Voltages are in V, currents in A and capacitances in F here.

| key | contents |
|---|---|
| `cell`, `corner`, `vdd`, `temp`, `netlist`, `ports`, `power`, `ground`, `nwell`, `pwell` | as in `arcs.json`, with the corner's supply and temperature |
| `models` | one model for each arc, state and input edge, below |
| `device_laws` | for each device group on a conduction path: `stage`, `polarity`, `gate`, `top`, `bottom`, `position`, `devices`, `width`, `length`, its `law` and `fit`, and `two_point_n`, the paper's two-point n from the same sweep; or `failure` |
| `compound` | for each stacked position of a combinational arc: `stage`, `network`, `switching_input`, `depth`, `position`, `held` (the levels of the sweep), its `law` and `fit`; or `failure` |
| `failures` | runs and fits that gave no value, with the reason and the kept run folder |

A model:

| key | contents |
|---|---|
| `name` | subcircuit name in `csm_fitted.sp` and `csm.sp`, CELL__csm__RELATED__PIN__sSTATE__EDGE |
| `key` | pending key, `csm:CELL/RELATED->PIN/WHEN/EDGE`, with WHEN `always` for a state without a condition and EDGE the input edge |
| `related_pin`, `pin`, `timing_type`, `state`, `side`, `when` | as in `arcs.json` |
| `input_edge`, `output_edge` | `rise` or `fall` |
| `class` | form and position: `single/1`, `single/2+`, `chain/1` or `chain/2+` |
| `status`, `reason` | `fitted`; `failed` with the run or fit that failed; or `not_built` with the reason, for a model that the fit does not build |
| `stages` | the chain from the input to the pin, a stage each, below |

A stage:

| key | contents |
|---|---|
| `stage`, `input`, `output`, `form`, `network`, `depth`, `position`, `joined_inner_nets` | the stage, its nets, its form and the path that turns on |
| `pulldown`, `pullup` | single source: each `{law, fit}` |
| `kept` | chain: `{net, node}` for each inner net kept as a node of the subcircuit |
| `devices` | chain: for each device group of the stage, `polarity`, `gate`, `top`, `bottom`, `gate_level` (null for a gate on a node of the model, else the held level 0 or 1), `law` and `fit` |
| `leakage` | chain: `volts` and `current`, the current that each kept net draws beside its devices at those voltages, in the order of `kept` |
| `capacitance` | for a fitted model, a list of `{node, from, x, y, table}`: the current into `node` per volt a second at `from`, over the voltages of the nets `x` and `y`. `node` or `from` can be a gate of the stage that switches beside its input, on the arc's input or an earlier stage's output |

A `law` holds `vth0`, `gamma`, `phi`, `eta`, `eta_b`, `n_s`, `n`, `id0`, `vd0`, `m`, `lambda`, `i_limit` and `k_limit` (0 when the law has no limit factor), and `sub_log_i0`, `sub_vth`, `sub_n` and `sub_cut` of the subthreshold term (`sub_n` 0 when the law has none). A `fit` holds `rms_pct`, `worst_pct` (signed, over sweep points above 30% of the peak current), `worst_of_peak_pct`, `samples`, `log_rms_decades` and `log_samples` (the points judged by the log of the current), `evaluations`, `at_limit` (stopped by the evaluation count) and `at_bound` (free parameters that ended within 0.1% of an end of their range, counted in decades for a range of three decades or more, such as `id0`). A table is `{vin, vout, values}`, with values[i][j] at (vin[i], vout[j]), where vin and vout are the voltages of `x` and `y`.

## csm_fitted.sp

Written by `stackarc fit`: one subcircuit for each fitted model, `.subckt NAME in out vpwr vgnd`, with comment lines above it that name the arc, the state, the edges, each stage's form and n and the net of each kept node. It holds only B-, E- and V-sources, capacitors and the 1e15 ohm floor from each of its nodes to `vgnd`, so it needs no device models. Inside, the nodes between stages are `s1` and on, the kept nets of stage k are `kK_0` and on, and the helper nodes of the laws and capacitance tables hold voltages against node 0 (the tables in fF).

## playback.csv

Written by `stackarc playback` beside `csm.json`, one row a point of every fitted model. Times are in ps here, and a field without a measured value is empty. A combinational or enable model has a row for every shape and load of `[playback]`. A disable model has one row a shape, with the load `held_half_vdd`, its release time (50% of the input to 10% of the held output's current) in the delay columns and its slew columns empty.

| column | contents |
|---|---|
| `model`, `pending_key`, `class`, `timing_type` | subcircuit name, key `csm:CELL/RELATED->PIN/WHEN/EDGE`, class and timing type of the model |
| `shape`, `load` | names of the point in `[playback]`, or `held_half_vdd` for a disable point |
| `netlist_delay_ps`, `model_delay_ps`, `netlist_slew_ps`, `model_slew_ps` | measured delay and 20 to 80% transition on both sides |
| `delay_error_pct`, `delay_error_ps`, `slew_error_pct`, `slew_error_ps` | model less netlist, in percent of the netlist value and in ps |
| `bound_pct`, `bound_ps` | bound used: the larger of `bound_pct` percent of the netlist value and `bound_ps` |
| `status` | `pass`, `miss`, `no_crossing` or `not_settled` |
| `reason` | why a point did not pass |

## csm.sp

Written by `stackarc playback` beside `csm.json`. It holds the lines of `csm_fitted.sp` outside any subcircuit, then the subcircuits of the models whose every point passed, each with the comment lines just above it.

A three-state output floats before an enable edge, and a model has nothing that sets its level there. A deck that uses an enable model must start its `out` at the other rail from the one the edge drives it to (for example `.ic v(out)=0` before a rising output), as playback does. Without it the model's operating point puts the output where its pA currents leave it, while the netlist rests a disabled ebufn_2's Z at 0.45 V (A low) or 1.34 V (A high).

## Mapping library and techmap

Written by `stackarc tie-variants` into `build/synth/CORNER/` for `make check-map`. Neither file is read by anything but the mapping flow.

| file | contents |
|---|---|
| `tied.lib` | the Liberty read, with every real cell as it was and the tied variants after them. Every value that is not a number is written in quotes |
| `tie_variants.v` | one Yosys techmap module for each variant, with the variant's pins and output, holding the real cell as `_TECHMAP_REPLACE_` with the tied pins joined |
| `adder_select.v` | the mapped netlist of the design, with real cells only |
| `map.log` | the whole Yosys log of the run |
