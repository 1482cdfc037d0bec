# Method

We characterise the netlist that Magic extracts from the kit's layout with capacitance only (`extract no resistance`, `ext2spice cthresh 0`). signoff simulates exactly that file (`netlist = "build/extracted/{cell}.spice"`), so both sides see the same devices and capacitors. The subcircuit keeps the kit's port names and order, and the cell area is taken from the layout's `FIXED_BBOX`.

## Recognition

The SPICE reader keeps the sky130_fd_pr FETs and the capacitors of one subcircuit. Parallel devices with the same gate, source and drain are merged into one group, so nand4_2's two fingers per input count once.

- Stages are channel-connected components, joined through sources and drains and cut at VPWR and VGND.
- For each stage output, the pull-up and pull-down conditions are the OR over every simple conducting path to the rail. No series-parallel form is assumed, so bridges are handled.
- A state in which both networks conduct is an error, as is a loop between stages.
- The truth table over the input pins gives the Liberty `function`, and an output with floating states gets `three_state`.
- For each input x and output y, the sensitising side states are those with f(x=0) != f(x=1). Each edge of each state carries the chain of stages that switch, and for each stage the path that turns on, its depth and the switching input's position counted from the stage output.

A pin pair with more than one sensitising state gets a conditional arc for every state (`when`, `sdf_cond`) and one arc without a condition for each sense. Each entry of the latter comes from the state with the slowest delay at that point, and its transition from the same state. A pair with a single state gets one arc without a condition, because a `when` that always holds adds nothing.

## Measurement

Every figure is read from ngspice `.measure` output of decks generated from `templates/`. The models are the continuous FET sections of `libs.tech/combined` at the corner's process, with `.temp` set from the corner.

| quantity | definition |
|---|---|
| input waveform | straight ramp from rail to rail, whose 20 to 80% time is the index value (full ramp = slew / 0.6) |
| cell delay | 50% of input to 50% of output |
| transition | 20 to 80% of output, slew_derate_from_library 1.0 |
| load | index_2 is the total output net capacitance |
| side inputs | DC at the values of the state |
| start | DC operating point with the input at its start level |
| pin capacitance | charge drawn from the input source over the swing and until the output settles, rise and fall apart, with the output at 0.5 fF and a ramp of 0.122 ns, in every sensitising state of the pin; the largest rise and the largest fall are written |

A point whose measure fails, or whose output is not within 10% of its final rail at the stop time, is run again with the stop time doubled, at most twice. A point that still fails fails its arc. The arc is left out of the library and listed in `build/cells/CORNER/CELL/failures.json`, with its deck and log kept under `failed/` beside it. No failed point is given a value.

The maximum-load runs give two lines of output transition against load, one at the slowest and one at the fastest input. The stop time is the ramp plus 2.5 times the transition of the slow line, plus 0.1 ns. The largest time step is an eighth of the transition expected at the point, taken between the two lines linearly in the input transition, and kept between 1 and 10 ps. The ramp's corners are breakpoints of the PWL source, so a fast ramp needs no small step of its own. The slow line alone overstates a fast edge at small loads several times, and the step it gave moved buf_8's transition by about 1 ps. Against runs with a 0.1 ps step at six table entries of buf_8 and nand4_2 (fastest and slowest input at 0.5 fF, and one middle point each), the tables stayed within 0.18 ps of delay and 0.33 ps of transition.

Each ngspice run gets one thread (`OMP_NUM_THREADS=1`) and `OMP_WAIT_POLICY=passive`. Without the latter, ngspice's libgomp thread spins. With 8 runs on 8 cores, each run then took 4.4 times as long (19.8 s against 4.5 s for a 40-point deck).

## Grid and refinement

The input transition axis has 7 geometric points from 0.01 to 1.5 ns. The load axis has 7 geometric points from 0.5 fF to the output's maximum load. That maximum is found at the slowest input. Two loads (4 fF and 0.2 pF) give a line of output transition against load, and one more run at the load that the line predicts for 1.5 ns corrects it. The smallest of these loads over the output's arcs is the pin's `max_capacitance`.

All states of one pin pair and input edge share a grid, and the load axis of an output ends at the smallest maximum load over all its arcs, states and edges, which is also its `max_capacitance`. Each round simulates the grid points and grid-cell centres not yet run. Where bilinear interpolation (the form OpenSTA applies, with linear extrapolation beyond the table) misses a centre by more than 2% and more than 1 ps, a row or a column is added through that cell. The axis is the one whose second difference, taken from the neighbouring grid points, predicts the larger interpolation error there. An axis stops at 14 points. An arc that still misses then is left out of the library with its error.

Decks hold at most 40 points, so that a table is spread over the cores. A round's decks hold only the points that no earlier round ran, so the decks of earlier rounds keep their cache keys when a row or a column is added. Parsed results are cached in `build/cache/` under a hash of the deck text, in which every include path is replaced by the hash of that file's content. A copy of the project in another folder, such as a fault's, is served from the same cache.

## Three-state arcs

ebufn_2 is characterised in a later step. These rules are fixed now.

- The pin that enables the driver gets `three_state_enable` arcs (the output leaves Z) and `three_state_disable` arcs (it returns to Z), with senses from the `three_state` condition.
- A disable arc has no path that turns on in the output stage. Its stack is the path that turns off (for ebufn_2 with A at 1 and TE_B rising, the PMOS path through the enable device), with its depth and the enable input's position counted from the output.
- The current-source model of a disable arc is played back like every other arc. The output is held at VDD/2 by a voltage source on both the model and the extracted netlist, and the figure is the time from 50% of the enable input to the output current falling to 10% of its value before the edge. It is held to |error| <= max(5% of |delay|, 2 ps). A model whose current never falls to 10% misses, with that reason.

Holding the output removes the pull resistor and the load from the playback figure. With a resistor, the start level is a divider and the 10% threshold can lie on the wrong side of it, and a model that never releases the output can still cross the threshold. The output is held at mid-rail and not at its driven rail, because at the rail the enabled driver carries only leakage (pA), which the coupling of the enable edge swamps. At VDD/2 the enabled ebufn_2 carries 107 uA with A at 1 and 317 uA with A at 0. The design review records the runs that showed this.

## Current-source playback

Every fitted current-source model is played back in ngspice against the extracted netlist, with input waveforms that neither the fit nor the tables use. Both sides get the same input source, the same load elements and the same measures, and both start from the DC operating point with the input at its start level. The netlist side holds the extracted cell with its side inputs at the state's levels. The model side holds only the model's subcircuit (`in out vpwr vgnd`), which carries its side inputs inside.

The points are a fixed list in the `[playback]` section of `config/sky130hd.toml`. Every shape is played with every load, which gives 20 points a model. Each edge starts after a flat part of 20 ps (t0).

| shape | input |
|---|---|
| `exp_20p`, `exp_80p`, `exp_300p` | VDD (1 - exp(-(t - t0)/tau)) rising and VDD exp(-(t - t0)/tau) falling, tau 0.02, 0.08 and 0.3 ns |
| `fast_slow` | 40% of the swing in 0.03 ns, the rest in 1.2 ns |
| `slow_fast` | 60% of the swing in 1.0 ns, the rest in 0.03 ns |

| load | elements |
|---|---|
| `c2f`, `c10f`, `c40f` | 0.002, 0.010 and 0.040 pF at the output |
| `pi_1k` | 0.015 pF at the output, 1000 ohm, 0.015 pF at the far end |

Delay and transition are measured as for the tables, at the output pin also behind the pi section. The largest time step follows the table rule. The expected output transition is read from the cell's `nldm.json` at the shape's 20 to 80% time and the total load, from the arc with the model's `when`, or else from the arc without one of the same sense. The stop time is the input's settling (7 tau, or the end of the two-slope ramp) plus 2.5 expected transitions plus 0.1 ns. A point whose measure fails or whose output has not settled is run again as in the tables. After two doublings it misses as `no_crossing` or `not_settled` and has no value.

A point passes when |model - netlist| <= max(5% of |netlist|, 2 ps), for delay and for slew apart. A class of models (the `class` of `csm.json`, such as `chain/2+`) can take one wider bound from `[[playback.wider]]`, with its reason and at most the specification's 10%. `stackarc playback` writes `csm.sp` with exactly the models whose every point passed and prints every other with its worst point. Such a model must stand on `signoff/pending` under its key `csm:CELL/RELATED->PIN/WHEN/EDGE` (WHEN is `always` for a model without a condition).

Three-state arcs are not played back yet. Their models miss with that reason.

### Runs

One deck holds the four loads of a model, shape and side as points of a `.control` loop, and the decks run through the worker pool and its cache. The netlist decks do not name the model, so a refit runs only the model decks. A model deck includes its model from a file of its own under `build/runs/CORNER/CELL/playback/models/`, so a change to one model reruns only the decks of that model. The points simulated and the wall time of each side are printed as points a second.

With the extracted inv_1 as its own model (the test models of `tests/cases/csm/inv_1`), all 20 points of the rise model agreed to the 0.1 fs that `playback.csv` holds, and the same cell with 10 fF more at its output missed all 20 points of the fall model. Three runs of `stackarc playback` on these models at tt, with three ngspice runs at a time on a shared 8-core machine, simulated 29 to 32 netlist points a second. The model side ran at about the same rate, because these models are the netlist itself.

### check-csm

`stackarc check-csm` reads `csm.json`, `playback.csv` and `csm.sp` of every cell and judges the numbers again with the bound of the configuration. It fails on:

- a model in `csm.sp` with a point over its bound, without a crossing or not played back
- a model of `csm.json` that is not in `csm.sp` and whose exact key is not a row of the pending list (a wildcard row excuses nothing)
- a fitted model that has no row in `playback.csv`
- a `csm:CELL/` row of a cell it reads that names a written model, or no model at all

A missing or unreadable input file stops the check with exit status 2.
