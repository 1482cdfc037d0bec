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

The cell delay may be negative, and the transition may not. With a slow input and a small load the output can pass 50% before the input does. On commit 552f202, with inv_1 added to the library, `stackarc characterise` at tt lost the whole A to Y arc at exactly such a point (A rising at 1.5 ns, 0.5 fF), because any delay of zero or less then failed its point. ngspice finds the trigger and the target of the delay measure each on its own, so the measure returns the negative value. In the build that added inv_1, Y falls through 50% 22.4 ps before A rises through it at that point, and a run with twice the stop time gives the same delay. A transition of zero or less fails its point like a failed measure.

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
