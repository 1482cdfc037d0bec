# Method

We characterise the netlist that Magic extracts from the kit's layout with capacitance only (`extract no resistance`, `ext2spice cthresh 0`). signoff simulates exactly that file (`netlist = "build/extracted/{cell}.spice"`), so both sides see the same devices and capacitors. The subcircuit keeps the kit's port names and order, and the cell area is taken from the layout's `FIXED_BBOX`.

## Recognition

The SPICE reader keeps the sky130_fd_pr FETs and the capacitors of one subcircuit. Parallel devices with the same gate, source and drain are merged into one group, so nand4_2's two fingers per input count once.

- Stages are channel-connected components, joined through sources and drains and cut at VPWR and VGND.
- For each stage output, the pull-up and pull-down conditions are the OR over every simple conducting path to the rail. No series-parallel form is assumed, so bridges are handled.
- A state in which both networks conduct is an error, as is a loop between stages.
- The truth table over the input pins gives the Liberty `function`, and an output with floating states gets `three_state`.
- For each input x and output y, the sensitising side states are those with f(x=0) != f(x=1). Each edge of each state carries the chain of stages that switch, and for each stage the path that turns on, its depth and the switching input's position counted from the stage output.
- The chain is the path of changing stage outputs back from the pin to the input, and every stage whose output changes and gates a device of a stage already in it, in signal order. mux2i_1's inverter on S is in both of its S chains, because its output gates the output stage even where S itself switches the conducting path. A stage's input is therefore the arc's input or the output of any earlier stage of the chain.

A pin pair with more than one sensitising state gets a conditional arc for every state (`when`, `sdf_cond`) and one arc without a condition for each sense. Each entry of the latter comes from the state with the slowest delay at that point, and its transition from the same state. A pair with a single state gets one arc without a condition, because a `when` that always holds adds nothing.

`stackarc check-arcs` holds the written library against the discovered arcs and the kit's Liberty. Every arc without a condition for each sense of a pin pair, every conditional arc of a pair with several states, and every timing group of the kit's cell must be in the library, matched on related pin, pin, timing type, sense and, for a conditional arc, its `when` with blanks removed. An arc left out must stand on `signoff/pending` as `arcs:CELL/RELATED_PIN->PIN/TIMING_TYPE/TIMING_SENSE`, with `/WHEN` added for a conditional arc.

## Measurement

Every figure is read from ngspice `.measure` output of decks generated from `templates/`. The models are the continuous FET sections of `libs.tech/combined` at the corner's process, with `.temp` set from the corner.

| quantity | definition |
|---|---|
| input waveform | straight ramp from rail to rail, whose 20 to 80% time is the index value (full ramp = slew / 0.6) |
| cell delay | 50% of input to 50% of output |
| transition | 20 to 80% of output, slew_derate_from_library 1.0 |
| load | index_2 is the total output net capacitance, so the capacitor placed at the output is the index less the pin's own `capacitance` (zero for ordinary outputs, the driver-off capacitance for a three-state output) |
| side inputs | DC at the values of the state |
| start | DC operating point with the input at its start level; an enabled three-state output is held at the other rail through the operating point (`.ic`) and released when the transient starts |
| pin capacitance | charge drawn from the input source over the swing and until the output settles, rise and fall apart, with 0.5 fF placed at the output and a ramp of 0.122 ns, in every sensitising state of the pin; the largest rise and the largest fall are written |
| three-state pin capacitance | charge into the output from a ramp source over the swing, up and down, with every input at a level where the output floats and no other load; the larger of the states' means of rise and fall is written as `capacitance` |
| disable delay | the output is held at VDD/2 by a voltage source, and the delay runs from 50% of the enable input to the current in that source falling to 10% of its value before the edge; transitions are scalar 0 |

The 50, 20 and 80% points, the 20 ps flat part before the input edge of the table and playback decks, the factor 0.6 between a ramp's slew and its full time, and the VDD/2 hold of a disable edge are defined once in `src/spice/thresholds.h`. The table, disable and playback decks and the stand-in three-state check take their deck fields from there, and the Liberty header writes the same percentages. The three-state check keeps a flat part of 50 ps of its own. The `max_transition` of every input pin and the library's `default_max_transition` are the grid's `max_output_transition_ns` in `config/sky130hd.toml`.

A point whose measure fails, or whose output is not within 10% of its final rail at the stop time, is run again with the stop time doubled, at most twice. A point that still fails fails its arc. The arc is left out of the library and listed in `build/cells/CORNER/CELL/failures.json`, with its deck and log kept under `failed/` beside it. No failed point is given a value.

The cell delay may be negative, and the transition may not. With a slow input and a small load the output can pass 50% before the input does. On commit 552f202, with inv_1 added to the library, `stackarc characterise` at tt lost the whole A to Y arc at exactly such a point (A rising at 1.5 ns, 0.5 fF), because any delay of zero or less then failed its point. ngspice finds the trigger and the target of the delay measure each on its own, so the measure returns the negative value. In the build that added inv_1, Y falls through 50% 22.4 ps before A rises through it at that point, and a run with twice the stop time gives the same delay. A transition of zero or less fails its point like a failed measure.

The maximum-load runs give two lines of output transition against load, one at the slowest and one at the fastest input. The stop time is the ramp plus 2.5 times the transition of the slow line, plus 0.1 ns. The largest time step is an eighth of the transition expected at the point, taken between the two lines linearly in the input transition, and kept between 1 and 10 ps. The ramp's corners are breakpoints of the PWL source, so a fast ramp needs no small step of its own. The slow line alone overstates a fast edge at small loads several times, and the step it gave moved buf_8's transition by about 1 ps. Against runs with a 0.1 ps step at six table entries of buf_8 and nand4_2 (fastest and slowest input at 0.5 fF, and one middle point each), the tables stayed within 0.18 ps of delay and 0.33 ps of transition.

Each ngspice run gets one thread (`OMP_NUM_THREADS=1`) and `OMP_WAIT_POLICY=passive`. Without the latter, ngspice's libgomp thread spins. With 8 runs on 8 cores, each run then took 4.4 times as long (19.8 s against 4.5 s for a 40-point deck).

## Extraction against the kit's tables

The kit's tables were not made from our extraction, and a2bb2o_1 shows how far the two can part. Its B1 arcs run 5.5 to 10% slower than the kit's tables, while its A1_N arcs run 2 to 17% faster, depending on the state. To find the cause, one point was run on variants of the netlist, one class of parasitic removed at a time (a one-off run with ngspice-45 on the extraction of commit 6f33c4e, 40 runs, with the table deck's stimulus, models and measures). The point is B1 falling to X falling at 0.122 ns and 9.52 fF, with A1_N, A2_N and B2 high. The kit's table gives 341.9 ps there.

| netlist | delay (ps) | transition (ps) | delay against the kit |
|---|---|---|---|
| extraction | 373.8 | 87.9 | +9.3% |
| extraction without coupling capacitors | 341.9 | 80.2 | 0.0% |
| extraction without any capacitor | 310.5 | 74.0 | -9.2% |
| extraction with ad, as, pd and ps at 0 | 346.6 | 82.9 | +1.4% |
| extraction without capacitors and junction areas | 282.4 | 69.0 | -17.4% |
| kit's schematic netlist | 282.4 | 69.0 | -17.4% |

- The extraction and the schematic netlist have the same 12 devices with the same widths, lengths and connections. The only device difference is the junction areas and perimeters that the extraction adds, and without them and the capacitors both give the same figures.
- Of the 91.4 ps between the extraction and the schematic, the extracted capacitors account for about 63 ps (coupling 32 ps, capacitance to the supplies 31 ps) and the junction areas for about 28 ps. Most coupling capacitance of the slow node a_76_199# goes to nets that do not switch on this arc, so it acts as capacitance to ground. That node has about 1.04 fF of extracted capacitance and is pulled up through two 0.42 um PMOS in series.
- The kit's figure lies between our schematic and our extraction, and removing either the coupling capacitors or the junction areas alone lands within 0 to 5% of it on the B1 arcs. Our runs therefore show that the gap is parasitic, but they cannot tell which parasitic the kit's own characterisation treated differently.
- The ratio to the kit is not constant (1.093 at 0.122 ns and 1.102 at 1.5 ns for B1 fall, 1.055 for B1 rise), which also rules out a sizing difference.

We keep the extraction as it is, because signoff simulates the same file. a2bb2o_1 stays in the library while the library's median against the kit stays within the specification's 10%.

## Grid and refinement

The input transition axis has 7 geometric points from 0.01 to 1.5 ns. The load axis has 7 geometric points from 0.5 fF to the output's maximum load. That maximum is found at the slowest input. Two loads (4 fF and 0.2 pF) give a line of output transition against load, and one more run at the load that the line predicts for 1.5 ns corrects it. The smallest of these loads over the output's arcs is the pin's `max_capacitance`.

All states of one pin pair and input edge share a grid, and the load axis of an output ends at the smallest maximum load over all its arcs, states and edges, which is also its `max_capacitance`. Each round simulates the grid points and grid-cell centres not yet run. Where bilinear interpolation (the form OpenSTA applies, with linear extrapolation beyond the table) misses a centre by more than 2% and more than 1 ps, a row or a column is added through that cell. The axis is the one whose second difference, taken from the neighbouring grid points, predicts the larger interpolation error there. An axis stops at 14 points. An arc that still misses then is left out of the library with its error.

Decks hold at most 40 points, so that a table is spread over the cores. A round's decks hold only the points that no earlier round ran, so the decks of earlier rounds keep their cache keys when a row or a column is added. Parsed results are cached in `build/cache/` under a hash of the deck text, in which every include path is replaced by the hash of that file's content. A copy of the project in another folder, such as a fault's, is served from the same cache.

## Three-state arcs

ebufn_2 drives Z through two series stacks, PMOS gated by TE_B and by a_27_47# (the inverse of A), and NMOS gated by a_214_47# (the inverse of TE_B) and by a_27_47#. TE_B high floats Z.

- The enable pin gets `three_state_enable` arcs (Z leaves the high-impedance state) and `three_state_disable` arcs (Z returns to it), with senses from the `three_state` condition: TE_B falling enables (negative_unate) and TE_B rising disables (positive_unate). Each has one state per level of A, so each gets a conditional arc per state and one arc without a condition.
- Liberty names an enable edge by the level Z goes to and a disable edge by the level it leaves. With A at 0 the disable arc is `cell_rise` (0 to Z), and with A at 1 it is `cell_fall` (1 to Z). OpenSTA's `report_dcalc` takes `TE_B ^ -> Z 0Z` from `cell_rise` and `1Z` from `cell_fall`.
- A disable arc has no path that turns on in the output stage. Its stack is the path that turns off (with A at 1, the PMOS path through the TE_B devices), with its depth and the enable input's position counted from the output.
- The current-source model of an enable arc is played back like every other arc, with the output starting at the other rail from the one it is driven to, on both the model and the extracted netlist.
- The current-source model of a disable arc is played back with its output held at VDD/2 by a voltage source on both the model and the extracted netlist, and the figure is the time from 50% of the enable input to the output current falling to 10% of its value before the edge. It is held to |error| <= max(5% of |delay|, 2 ps). A model whose current never falls to 10% misses, with that reason.

### Loads and capacitances

OpenSTA sums the driver's own pin capacitance into the net load. With the kit's Liberty, `report_net` of an ebufn_2 Z driving one inv_1 gives 4.97 fF, the 2.22 fF of inv_1's A and the 2.75 fF of Z, and the delay is looked up there. The load index of Z is therefore the total net capacitance, and every table deck places the index less Z's capacitance. The grid and the maximum-load probes are offset by the same amount, so Z's first index is 0.5 fF plus its capacitance.

Z's capacitance is measured with the driver off. On our extraction it is much larger than the kit's 2.75 fF, because the inner node that stays joined to Z through the data devices adds its junctions and coupling. In the run of commit e5bdef8 (`make build/cells/tt/sky130_fd_sc_hd__ebufn_2/nldm.json`):

| A | rise (fF) | fall (fF) | mean (fF) |
|---|---|---|---|
| 0 | 4.41 | 4.41 | 4.41 |
| 1 | 5.25 | 4.87 | 5.06 |

5.06 fF is written, so Z's first index is 5.56 fF. `OffCapacitance.AgreesWithAcAnalysis` holds the transient mean of each A level within 10% of the AC capacitance integrated over Z's DC levels with the driver off (5.12 fF against 5.06 fF with A at 1). AC capacitance at one bias is no substitute, because it runs from about 2 to 8 fF over Z's voltage. Liberty's single `capacitance` cannot carry the 0.84 fF between the states or the 0.38 fF between rise and fall with A at 1.

TE_B's capacitance is charge over the swing with A held at each level. The ramp up disables the driver and the ramp down enables it, and the larger rise and fall over the two levels are written.

### Enable

An enable point starts with Z at the other rail. The operating point holds Z there by `.ic`, with the inner nodes at their DC level, and the transient releases it before the input ramp. The delay and transition are then measured as for any other arc.

### Disable

The delay is the time from 50% of TE_B to the current into a source that holds Z at VDD/2 falling to 10% of its value before the edge. A point whose current never falls that far fails. The held output draws no current from a load, so one run serves every load of a row and each row holds one value in every load column. The transitions are written as scalar 0.

A pull resistor does not serve. The enabled ebufn_2 holds Z at only 1.03 V against 10 kOhm to ground with A at 1, and at 1.54 V against 30 kOhm, so a 10% move either starts from a divider far from the rail or is the RC time of the resistor and the load. Held at VDD/2 with a 10 ps input, the current criterion gives 36.2 ps (A at 1) and 46.7 ps (A at 0), where the kit's first entries are 37.4 and 46.7 ps. At slow inputs the two part: at 1.5 ns the kit's 1-to-Z entries run from -103.7 ps at its first load to -60.9 ps at its second, and ours are -101.2 ps at every load. `reports/tt_ebufn2.md` gives the tables' errors against the kit.

### What signoff checks

signoff's arcs check places the whole load index as the capacitor at Z, beside the capacitance that the netlist already holds, so it loads Z with 5.06 fF more than the index means. In the signoff run of the seven-cell library built from commit 0197772 (`make library`, then `signoff run` without the faults), 17 of ebufn_2's 24 delay and slew items missed, by up to 43% at light loads (a slew at 6.55 fF, where we place 1.49 fF). A one-off run of `templates/check_point.sp` at each of those 17 points with the index less Z's capacitance placed agreed with the tables within 1.1% at every one. signoff also does not simulate `three_state_disable` entries. Both stand on `signoff/pending` as `tool:` rows, the first over every delay and slew item of ebufn_2, because its loading is wrong at each of them, and signoff's lock check lists them as open faults of signoff.

`stackarc check-three-state` (`make check-three-state`) stands in for them. For every state and edge of every arc into a three-state output, it runs one grid point near the middle of the table and one point between grid points in both axes, with decks of its own (`templates/check_point.sp` and `check_disable.sp`) that place the index less the pin's capacitance read from `nldm.json`, and holds delay and transition to 5% or 2 ps. It fails on a miss, a failed run, a missing table or capacitance, and a list without a three-state cell.

## Current-source model

Every arc, state and input edge gets a current-source model, one subcircuit with ports `in`, `out`, `vpwr` and `vgnd` whose side inputs are built in. Each stage of the edge's chain is modelled between its input and its output node.

### Three-state models

A three-state output stage is a stage whose networks can both be off, and it is modelled like any other stage. ebufn_2 has six models. A to Z rises and falls with TE_B low (`single/1`). TE_B to Z has an enable model (TE_B falling) and a disable model (TE_B rising) in each state of A, all `chain/2+`. The chain of each state comes from `arcs.json`. TE_B's inverter, whose output a_214_47# gates the NMOS X3 and X6 of Z's stage, joins every TE_B chain as a side stage. With A high, TE_B itself gates the PMOS X5 and X7 two devices from Z. With A low, a_214_47# is the input of Z's stage and TE_B is a switching gate beside it. In either state one inner net stays joined to Z through a device that conducts before and after the edge (a_320_309# through X0 and X1, or a_392_47# through X8 and X10), so Z's stage takes the chain form and keeps both inner nets.

Before an enable edge the output floats. Where the fit needs the output's level before the edge (the kept-net grid), it takes the other rail from the one that the edge drives it to, which is where playback starts it. The output of a disable edge is held at VDD/2 in the release runs, so its kept-net grid holds it there too. Because that output does not move while the kept nets do, its couplings to the kept nets are taken from the kept-net grid as well, indexed by the kept net's voltage. On the grid over the input and the output, a kept net floats at DC to the level of Z, which X0 and X1 join to it, while during a release a_320_309# runs 0.2 to 0.6 V above the held Z. The single-source links of three-state arcs (TE_B's inverter) are swept like combinational links. Their chain links are not, because the compound laws of the stacked positions are fitted for combinational arcs only.

### Form of a stage

A stage takes the single source when none of its inner nets stays joined to its output through devices that conduct both before and after the edge, in either network. Any other stage takes the chain form, because its inner nets charge and discharge through those devices with a lag that one source cannot give. inv_1, both stages of buf_8 and nand4_2 A in both edges take the single source. nand4_2 B, C and D take the chain in both edges (D keeps all three inner nets on Y).

A model's class is its form and its position: `single/1` when every stage takes the single source with its switching input next to the output, `chain/...` when any stage takes the chain, and `/2+` when a switching input sits further down.

A single source carries two laws, the stage's pull-down network from the output to `vgnd` and its pull-up network from `vpwr` to the output, each with the input as gate. A chain stage carries one law for every device group of the stage, in both networks, as a current source between the group's two channel nets, and keeps every inner net of the stage as a node of its own (`k0_0` and on, named against their nets in the subcircuit's header). The gate of a device is a node of the model when its net is one (the arc's input, the stage input or an earlier stage's output), and otherwise the supply or ground at the level its net holds in the state. A gate that changes during the edge and is no node of the model stops the fit with an error. Each kept net also draws its own leakage (below), and beyond 0.5 V past either rail 1 mS more. That bounds the net where the netlist's junctions start to conduct, though the clamp is stiffer near the onset (100 uA against 10.2 uA for a forced net at -0.6 V) and an NMOS-only net has no junction to VPWR to match above the supply. In the excursions the review ran on nand4_2 (10 ps inputs into 2 fF), kept nets stayed between -0.19 and 1.61 V, where the clamp does not act. Without that, a kept net whose devices all stay off floated on pA, and Newton left it far past the rail where the leakage curve and the laws are flat: mux2i_1's A0 rising model settled Y at 3.0 V and missed. With it, the same point ran within 1% of the netlist.

### Law

The currents follow the n-th power law of Sakurai and Newton (A Simple MOSFET Model for Circuit Analysis and its Application to CMOS Gate Delay Analysis and Series-Connected MOSFET Structure, Section 2 of both parts), with its square-root body effect. The DIBL term and the subthreshold current are those of Sharroush and Abdalla (Parameter extraction and modelling of the MOS transistor by an equivalent resistance, Section II.A). For an NMOS, with the lower channel end as the source and the bulk at ground:

- VTH = VTH0 + gamma (sqrt(phi + Vsb) - sqrt(phi)) - (eta + eta_b Vsb) Vds, with phi = 0.8 V
- Vov = n_s vT ln(1 + exp((Vgs - VTH) / (n_s vT))), so the gate drive joins subthreshold and strong inversion smoothly at VTH, and x = Vov / Vov_ref, with Vov_ref taken at Vgs = Vds = VDD and Vsb = 0
- Isat = ID0 x^n and VDSAT = sqrt((VD0 x^m)^2 + (2 vT)^2)
- Is = Isat (2 - r) r (1 + lambda Vds) / (1 + lambda VDD), with r = min(Vds / VDSAT, 1)

Here vT is the thermal voltage. ID0 is then exactly the current at Vgs = Vds = VDD with the source at its rail, and VD0 the saturation voltage at Vgs = VDD, as the paper defines them. The current is zero at Vds = 0, continuous at VDSAT and smooth through VTH, and negative for a reversed device. A PMOS is the mirror image about the supply. In a written model the mirror is the model's own `vpwr` node, while the normalisation (Vov_ref, lambda VDD) stays at the corner's VDD, so a model placed in a deck at another supply rests at that supply's rail. The floor of two thermal voltages on VDSAT keeps a subthreshold device from saturating at a few millivolts. eta_b makes DIBL grow with the source's rise over the bulk, as in the stacks of nand4_2, where the upper devices run near threshold with their sources at 0.6 to 1.4 V.

A device law adds the second reference's subthreshold current and cuts the strong-inversion tail below it. With u = (Vgs - VTHw) / (sub_n vT) and VTHw = sub_vth + VTH - VTH0 (the same body effect and DIBL):

- I = Is L(u + sub_cut) + 10^sub_log_i0 L(u) (1 - exp(-Vds / vT)), where L is the logistic function 1 / (1 + exp(-u))

Far below VTHw the current falls as exp(u). Above it the second term levels off at its plateau, 10^-10.0 A for the hd NMOS of nand4_2 against a peak of 600 uA, so it cannot move the strong-inversion current, and the cut keeps the fitted tail of Is from setting the subthreshold current. The single sources take no subthreshold term and no eta_b. They take a current-limit factor, Isat / (1 + (Isat / Ilim)^k)^(1/k), which stands for the devices that stay on below or beside the switching one, so their n is a fitting figure (2.09 and 2.25 for nand4_2 A), not the device's. The factor is written in logs, as exp(ln Isat - softplus(k (ln Isat - ln Ilim)) / k). Written with pow(), a knee k below 1 (0.86 and 0.55 for output inverters of a2bb2o_1 and mux2i_1) has an infinite slope at Isat = 0, which Newton reached, and ngspice stopped those playbacks with "out of range for pwr".

The written law puts the drain-source and source-bulk voltages, the gate drive and ln x on helper nodes of its own (B voltage sources against node 0), and the current is a short expression of them. ngspice differentiates a B-source's whole expression, and with the law in one expression a chain model of nand4_2 took 56 s for one slow input against 0.6 s for the netlist. Vds is clamped to 0 to 1.5 VDD, Vsb to 0 to VDD and ln x to at most 3, again where a helper node is used, because a node can take any value between Newton iterations. The exp() of the gate drive stops at an argument of 40, past which the drive goes on as its asymptote, so the clamp caps nothing. The Vds clamp ends half a supply past the rail because a clamp that ends at the rail has no slope there. With it at the rail, ngspice's first Newton step from 0 V met a singular matrix on buf_8's model, fell back to a pseudo-transient operating point and left the output 61 mV off its rail. `FittedModels.RestAtTheRails` holds the output and the node between the stages of every written model within 10 mV of its rail, with the input at either level, at 1.8 V and at 1.6 V. `LawExpression.NgspiceGivesTheSameCurrent` holds the written law equal to the C++ one, reversed, with body effect, with the limit factor and with the subthreshold term.

### Runs for the fits

`stackarc fit` writes a probe copy of the extracted netlist in which the FETs of every stage have rails of their own and every internal net is a port. The capacitors keep the shared rails. A deck can then force any net and read each stage's pull-down and pull-up currents apart. The decks come from `templates/csm_*.sp` and run through the worker pool and its cache.

| run | grid | gives |
|---|---|---|
| stage sweep | 91 by 91 DC points of the stage's input and output, 0 to VDD, the cell's inputs at the state's levels before the edge | pull-down and pull-up current of the stage |
| device sweep | gate and top end 0 to VDD in 37 steps, bottom end 0, 0.3, 0.6, 0.9, 1.2 and 1.5 V from its rail, every other gate of the stage holding that network off, gmin 1e-15 S | channel current of one device group in place, with body effect |
| capacitance grid | 19 by 19 DC points of the stage's input and output, and at each one AC run at 100 MHz a node of the stage, switching gates beside the input included | the stage's capacitance matrix |
| kept-net grid (chain) | 19 by 19 DC points of the stage's input and of its kept nets forced together, the output at its level before the edge (a disable edge's output at VDD/2), one AC run a node at each | the rows of the kept nets |
| leakage sweep (chain) | the output and the kept nets forced together from 0 to VDD in 19 steps, every device from a kept net to a rail held off | the current each kept net draws beside its devices. A kept net is read from a sweep that holds its own rail devices off, and kept nets whose rail devices need one gate at both levels (a2bb2o_1's AOI stage, where B1 gates a PMOS from VPWR and an NMOS to VGND) take separate sweeps |

Every combinational link is swept, chain links too, because the compound laws of the stacked positions are fitted from them. Every device group on a conduction path gets its own device sweep, so the stack of nand4_2 gives one law for each of its four NMOS positions. The bottom-k stack sweeps of the plan are not run, because the in-place sweep gives every device of a stack directly. The device sweeps run at gmin 1e-15 S because they read the current at the bottom end, where the default 1e-12 S across each junction gave -3 pA with no gate dependence at a bottom end of 1.5 V, about what the channel carries there. A run that fails, or whose output has a missing, repeated, unreadable or off-grid point, fails the models that need it. They are listed in `csm.json` with the reason and are never given a value.

In the capacitance grid, each node of the stage (the input, the output and, in a chain, each kept net) is excited in turn with the others at AC ground, and the imaginary part of the current into every node gives the short-circuit matrix. The input and output are forced. A kept net floats at DC and is driven through 1 mF, because 1 F left about 0.2 fF of roundoff in its own entry. The other inner nets of a single-source stage are left free, so their charge counts in the output's own entry: at nand4_2 A with the input high and the output at 0.3 V it is 8.32 fF with them free against 5.17 fF with them held (`CapacitanceGrid.InnerNetsOfASingleSourceStageStayFree`). The output of the next stage of the chain floats at DC and sits at AC ground through a 1 F capacitor, so a node's own entry includes the next stage's input. The matrix is not reciprocal in the device models (inv_1 at 0.9 V in and out: C_out,in = -0.70 fF, C_in,out = -0.28 fF), so both entries of a pair are kept.

A stage can have a second gate that is a node of the model and switches in the edge. In the state !A0&A1 of mux2i_1, S is the input of the output stage and the inverter's output a_283_205# gates its devices X5 and X7. Every such gate is excited as a node of both grids of the stage. A gate on a cell input is forced at its held level. A gate on an earlier stage's output floats at DC, where the cell puts it for each input voltage, and is driven through 1 mF. Before this, a_283_205# was left free and followed S through the inverter, whose gain near S = 0.8 V put 2.6 fF into the coupling of S to a_27_297# and 689 fF into that of S to a_27_47#, against 0.02 fF and 0 in the extraction. The couplings of a_283_205# itself (0.158 fF to a_193_47# and 0.184 fF to a_27_297# in the extraction) were not in the model at all. `CapacitanceGrid.SwitchingGateBesideTheInputIsExcited` holds the excited gate's coupling to a_193_47# within 0.02 fF of the extracted value and the coupling of S into the kept nets below 0.1 fF, where the free gate gives more than 1 fF.

An inner net that gates a device of the stage but is no node of the model is held at its level by a source in both grids, because the model ties that gate to a rail. In ebufn_2, a_27_47# is such a gate in every TE_B model and a_214_47# in the A models. Left to the inverter that drives it, a_27_47# followed the excited node through the gate capacitance of X8 and X10, and the change in their channel current was read as capacitance. In the fit of commit fd4f2a9 (`make build/cells/tt/sky130_fd_sc_hd__ebufn_2/playback.csv JOBS=3`), with TE_B falling, A low and Z at VDD, the own entry of a_392_47# was then -1.9 to -1.3 fF wherever that net was below about 0.8 V, and the coupling of Z to it reached 5.2 fF. With the gate held, the same entries are 2.3 to 3.7 fF and below 0.5 fF (one-off AC runs on the probe netlist at 0, 0.9 and 1.8 V of a_214_47#). `CapacitanceGrid.GateOffTheModelIsHeld` runs that grid both ways. The netlist's gate does move during an edge, which the model leaves out (see "Models that miss").

The rows of the kept nets come from the kept-net grid and are indexed by the net's own voltage. On the input and output grid a free kept net sits at its DC level, which with D at 0.9 V and Y at 1.8 V is 0.63 V for nand4_2's lowest inner net, while a rising D finds it precharged near 1.35 V. Indexed that way, the kept nets' capacitance came out too large early in the edge, and D rising with a 20 ps input at 2 fF was 11% slow. With the kept-net grid it is within 1%.

### Fits

The paper's extraction from selected points (Section 3 of the first part) gives the start: lambda from two saturated points at Vgs = VDD, VTH by bisection so that three points at Vds = VDD (Vgs = VDD, 0.8 VDD and 0.6 VDD) give one n, n from the first two, VD0 and m from points at Vds = 0.1 VDD through r = 1 - sqrt(1 - I / Isat), and n_s from the subthreshold slope. Levenberg-Marquardt (Eigen) then refines every free parameter inside its range, limited to 4000 evaluations. The residual is the error relative to |I| plus a floor, weighted 1 on the sweep points where the network of the stage's own edge wins (the pull-down while its output falls) and 0.3 elsewhere, because an edge never crosses the other points.

| law | fitted to | floor | free |
|---|---|---|---|
| single source, pull-down and pull-up | the stage sweep of its link | 1% of the peak | all but gamma and eta_b, with the limit factor, no subthreshold term |
| device, first step | its device sweep, forward points above 1% of the peak | 1% of the peak | all but the subthreshold term |
| device, second step | the same points and the forward points from 1e-9 to 1% of the peak, these by the log of the current, weighted 0.3 | 1% of the peak | the subthreshold term alone |
| compound, per stacked position | the stage sweep with the input at that position, the network that turns on | 1% of the peak | all but gamma and ID0, no limit factor, 0.01 V <= VD0 <= VDD, lambda >= 0, n from 0.8 to 12 |

n_s and sub_n are kept at 1 or more, because below that the subthreshold slope would beat the thermal limit. The device laws give the physical n that the hand check, the study and the PMOS-exponent fault use, and the two steps keep that n free of the subthreshold points. One fit over all points with the log-weighted ones in it moved the hd NMOS n to 1.44 and the PMOS n to 1.89, against 1.07 and 1.32 from the paper's two points, and left the PMOS law 12.3% off in strong inversion. The compound law is for the study only. Its ID0 is held at the network's measured current at Vgs = Vds = VDD, as the paper defines it, and it is written with its worst error and the names of the parameters that ended on a bound, which the report marks and which are no measurement. Unbounded, it ran away at nand4_2 D in the runs made for the plan.

### Rest state of a chain

A chain model has no `.ic`. It starts from its own DC operating point, so it stands alone in a user's deck. With A, B and C high and D low, the extracted nand4_2 rests its inner nets at 1.380, 1.345 and 1.335 V at tt. With gmin at 1e-15 S the same netlist rests them at 1.506, 1.469 and 1.453 V, so the level is set by the junction leakage of the inner nets, which in ngspice is mostly the gmin across each junction, against the subthreshold current of the devices above. The model carries both. Each kept net draws the current of the leakage sweep less what the laws of its off devices to a rail carry at the same bias, as a pwl() of its own voltage, and the device laws carry the subthreshold current. `FittedModels.ChainRestsWhereTheNetlistRests` holds every kept net of every nand4_2 chain model within 20 mV of the netlist's operating point in the state before the edge. In a run of this step with the device laws fitted without their subthreshold points, the model rested them near 1.64 V and D rising missed by 22.9%.

Every node of a model (the input, each node between stages, each kept net and the output) has 1e15 ohm to `vgnd`, which carries 1.8 fA at 1.8 V. A device law takes |Vds| and clamps it, so its slope is zero at Vds = 0, and the capacitance B-sources carry no current at DC. A node whose devices all rest at Vds = 0 or stay off, or whose other elements are a route and a receiver's gate, would then have no DC conductance, and the operating point's matrix would be singular at it. With the floor the matrix is regular at every node. In a one-off operating-point run of every written model but the disable model, on the models of the `make check-library` run of 50b1f07 with the input at its start level and 10 fF at the output, 75 of the 79 models reached the operating point without ngspice's pseudo-transient fallback and rested every kept net within 30 mV of the netlist. In the other four, o311ai_1's B1 rising in three states and C1 rising with A1, A2 and B1 high, gmin and source stepping still fail. The pseudo-transient operating point then leaves a net of the PMOS stack, which off devices cut off from both rails, away from the netlist's 1.80 V, worst a_222_297# of B1 rising with A2, A3 and C1 high at 0.90 V. All four pass playback. `FittedModels.EnableModelStartsAtTheOtherRail` runs the committed enable model of ebufn_2 with A low (`tests/cases/csm/ebufn_2/enable_fall_model.sp`) with and without the floor on its node between stages, and `FittedModels.ModelDrivenByACellThroughARouteStarts` starts o311ai_1's model of C1 rising in A1&A2&!A3&B1, written from the cell's committed fit, behind an inv_1 that drives its pin through 3 kOhm and 80 fF, with an inv_1 as its load.

### Capacitance in the model

Each node of a model (the input, each node between stages, each kept net and the output) has one B-source that injects its row of the capacitance matrix times the time derivatives of its own voltage and its neighbours'. A derivative is the current of a fixed 1 fF capacitor on a copy of the node, made by an E-source and a 0 V sensing source, so no ddt() is needed. A model writes every node's own entry, the input's and output's with each other, and the entries of each pair of nodes that a device of the stage (any two of its gate and channel nets) or an extracted capacitor joins. A switching gate beside the input takes only its pairs on the later stage, and none that an earlier stage of the model already writes, because its own entry and its coupling to the input come from the stage that drives it (or from the first stage, for the arc's input).

Each entry is a bilinear interpolation over its two axes (the stage's input and output, or the input and the kept net for a kept net's row and for a switching gate's coupling to a kept net), on a helper node of its own in fF. A switching gate that floats in the grids is not an axis, so its tables follow it only as the input moves it at DC. The table is split by its singular value decomposition into a sum of products f(x) g(y), each factor a pwl() over its axis, and the terms whose singular value lies below 1e-3 of the largest are left out. Each left-out term changes no value by more than its singular value. A 19 by 19 table keeps a few of its 19 terms, and a nand4_2 chain model ran a slow input in 6 s instead of 33 s. Every pwl() has points at both rails and its argument is clamped to them, because ngspice extrapolates past a table's ends. For a node between stages, its own entry comes from the grid of the stage that drives it and its coupling to the next node from the next stage's grid. `CapacitanceExpression.NgspiceInterpolatesAsTheTable` holds the written interpolation equal to the C++ one off the grid in both axes, in the last interval and past the rails, on a table whose corners all differ, and `CouplingTable.InterpolatesOffTheGridAndInTheLastInterval` does the same for a coupling entry between a kept net and the output.

### Hand checks

- `HandCheck.FittedNAgreesWithTheTwoPointExtraction`: the fitted n of the hd NMOS and PMOS device laws lies within 15% of the paper's two-point n from the same sweep. A factor of 2 fails.
- `HandCheck.ReleaseOfAnExponentialDecayIsTauLn19`: a test model whose held current falls as 0.05 + 0.95 exp(-t / tau) of its start from the instant its input passes VDD/2, with tau = 100 ps (`tests/cases/csm/ebufn_2/release_rc.sp`), reaches 10% after tau ln 19 = 294.4 ps. The release deck measures it within 1 ps, where 10% of the swing (tau ln 10, 230.3 ps) or twice tau would be tens of ps off.
- `HandCheck.ClosedFormInverterDelayAgainstSimulation`: the paper's closed-form delay for a ramp input whose full swing takes tT (Section 3 of the second part), td = (1/2 - (1 - VTH / VDD) / (1 + n)) tT + C VDD / (2 ID0), with VTH taken at Vds = VDD from inv_1's NMOS device law, C the 50 fF load plus the cell's own output capacitance at mid-rail from its grid, and tT = 0.6 ns, lies within 10% of ngspice on the extracted inv_1. The same formula with the PMOS law, a swapped edge, is more than 20% off.

## Current-source playback

Every fitted current-source model is played back in ngspice against the extracted netlist, with input waveforms that neither the fit nor the tables use. Both sides get the same input source, the same load elements and the same measures, and both start from the DC operating point with the input at its start level. The netlist side holds the extracted cell with its side inputs at the state's levels. The model side holds only the model's subcircuit (`in out vpwr vgnd`), which carries its side inputs inside.

The points are a fixed list in the `[playback]` section of `config/sky130hd.toml`. Every shape is played with every load, which gives 25 points a model. Each edge starts after a flat part of 20 ps (t0).

| shape | input |
|---|---|
| `exp_20p`, `exp_80p`, `exp_300p` | VDD (1 - exp(-(t - t0)/tau)) rising and VDD exp(-(t - t0)/tau) falling, tau 0.02, 0.08 and 0.3 ns |
| `fast_slow` | 40% of the swing in 0.03 ns, the rest in 1.2 ns |
| `slow_fast` | 60% of the swing in 1.0 ns, the rest in 0.03 ns |

| load | elements |
|---|---|
| `c2f`, `c10f`, `c40f` | 0.002, 0.010 and 0.040 pF at the output |
| `pi_1k` | 0.015 pF at the output, 1000 ohm, 0.015 pF at the far end |
| `c10f_drive10k` | 0.010 pF at the output, with the input driven through 10 kohm from the source |

Delay and transition are measured as for the tables, at the output pin also behind the pi section. The delay is taken from the source, which drives the input pin through a milliohm, or through the load's drive resistance. With the ideal source the model's input row of capacitance never shows, so the driven load puts it into the delay: a copy of inv_1 with 10 fF more at its input passes the ideal points and misses the driven one (`PlaybackRuns.InputCapacitanceShowsThroughTheDriveResistance`). The largest time step follows the table rule. The expected output transition is read from the cell's `nldm.json` at the shape's 20 to 80% time and the total load, from the arc with the model's `when`, or else from the arc without one of the same sense. The stop time is the input's settling (7 tau, or the end of the two-slope ramp) plus 2.5 expected transitions plus 0.1 ns. A point whose measure fails or whose output has not settled is run again as in the tables. After two doublings it misses as `no_crossing` or `not_settled` and has no value.

A point passes when |model - netlist| <= max(5% of |netlist|, 2 ps), for delay and for slew apart. A class of models (the `class` of `csm.json`, such as `chain/2+`) can take one wider bound from `[[playback.wider]]`, with its reason and at most the specification's 10%. `stackarc playback` writes `csm.sp` with exactly the models whose every point passed and prints every other with its worst point. Such a model must stand on `signoff/pending` under its key `csm:CELL/RELATED->PIN/WHEN/EDGE` (WHEN is `always` for a model without a condition).

### Enable and disable edges

An enable edge is played back on the same points as a combinational one. Its output floats before the edge, so both decks carry `.ic v(PIN)` at the other rail, 0 V for a rising output and VDD for a falling one. ngspice holds the node there for the operating point and then releases it. The tables of a three-state pin are indexed by the total net capacitance, so where playback reads an expected transition from `nldm.json`, the load index is the placed load plus the pin's `capacitance` (Z's capacitance with the driver off). The placed loads themselves are the same as for any arc. A three-state pin whose entry in `pins` lacks a positive `capacitance` stops playback. A three-state arc has one sense for both output edges, so its group without a condition is found by timing type alone.

A disable edge is played back from `templates/playback_release.sp`, one deck a shape and side. The output is held at VDD/2 by `Vhold` and no load is placed, because a held output makes every load the same. Each shape therefore gives one point, and a disable model has 5 points where any other has 25. Its rows in `playback.csv` have the load `held_half_vdd`, the release time in the delay columns and no slew. The current before the edge is read at t0/2. The release is the last time at which the current falls through 10% of that value, so a current that dips below it and comes back is not released early. A point misses as `no_crossing` when its current never falls to 10% (with its share at the stop time in the reason) or when the current before the edge is below 1 nA, and as `not_settled` when the current is back above 10% at the stop time. Both are run again with the stop time doubled, as above. The largest time step is 1 ps, the table rule's floor, because a disable arc's transition is 0. The release can precede the input's 50%, as it does for ebufn_2 with A high and a two-slope input. The bound is the specification's 5% or 2 ps on the release time alone, whatever the class's `[[playback.wider]]` bound.

The release decks use Gear integration (`.options method=gear`). With the trapezoidal rule, the held source's current rang from one step to the next by about 1.2% of its start, and a copy of ebufn_2 behind an ideal 2.1 ps delay line on TE_B released 1.9 ps after the netlist at exp_80p with a largest step of 1 ps, and 0.8 ps after it with 0.25 ps. With Gear the same copy released 2.10 ps after it, with the line at 1.9 and 10 ps 1.90 and 10.00 ps after it, and a step of 0.25 ps moved the netlist's release by 0.006 ps. These were one-off runs (ngspice-45) of the release decks that `ThreeStatePlayback.ReleaseJustPastTheBoundMissesAndJustInsidePasses` writes, with the step, the line's delay and the integration method changed in the deck text.

`ThreeStatePlayback.EnabledPassThroughMatchesTheNetlist` plays the extracted ebufn_2 behind the model ports against itself (the test models of `tests/cases/csm/ebufn_2`) and holds the two within 0.1 ps. `ThreeStatePlayback.ReleaseJustPastTheBoundMissesAndJustInsidePasses` puts the same cell behind a delay line on TE_B. A 10 ps line moves the release by 10 ps within 0.05 ps. A line 0.1 ps longer than the bound of the netlist's own release then misses, and one 0.1 ps shorter passes. `ThreeStatePlayback.CurrentThatStaysAtThirtyPercentMisses` plays a model whose current falls to 30% of its start and stays there.

### Models that miss

Four models of the tt set miss and are listed on `signoff/pending` with their worst points. All are of class chain/2+. Four models of ebufn_2 miss as well and are listed the same way (below).

- nand4_2 C and D rising and o311ai_1 A3 rising miss on a slowly rising input (slow_fast), where the model's output falls late and then fast (slew 5 to 8% small). A one-off run of commit 38fe531 on nand4_2 D rising at slow_fast and 2 fF (netlist 156.0 ps delay and 110.1 ps slew, model 163.9 and 101.1) replaced the model's device currents and then its capacitive currents by what the netlist carries along the netlist's own waveforms. With both replaced the model gave 156.2 and 109.9 ps. The device currents alone closed 5.5 of the 9.0 ps slew error, most of it from the bottom device D, and the capacitive currents alone 5.7 ps. The device laws are 7 to 16% weak in moderate inversion (Vgs 0.65 to 0.85 V), mostly because the cut of the subthreshold term steepens the tail there, and the error shrinks as the gate drive grows, so the output falls late and then fast. The kept-net rows, measured with the inner nets forced together and the output at its pre-edge level, put 2 to 5 uA too much capacitive current on the inner nets while they discharge 0.1 to 0.4 V apart. Reweighting the subthreshold fit brought C rising within its bound and left D rising at -7.03%, so it was not taken. A fix needs a law that holds within a few per cent in moderate inversion and kept-net rows over the voltages of the other inner nets. The o311ai_1 models were not taken apart the same way.
- mux2i_1 S rising with A0 low and A1 high misses at one point, fast_slow into 2 fF, by +5.06% (+7.70 ps against a bound of 7.62 ps), where S sits near threshold for a long time. Its couplings and its rest state are now in the model (above), and the device laws near threshold are the likely cause, as for the chain/2+ models above, but this was not run apart.

- ebufn_2 was fitted and played back with `make build/cells/tt/sky130_fd_sc_hd__ebufn_2/playback.csv JOBS=3`, against the `nldm.json` that the same make characterises, on commit fd4f2a9 and on commit ecea6f0. A to Z falling and the disable model with A low pass in both (on ecea6f0 worst slew +4.68% (+2.87 ps) at fast_slow/c2f and worst release +2.42% (+3.14 ps) at fast_slow). The other four miss, at fewer points on ecea6f0:

| model | fd4f2a9 | ecea6f0 |
|---|---|---|
| TE_B->Z/!A/fall, enable, Z falls | no crossing at 25 of 25 points | 9 of 25 miss, worst slew -8.05% (-4.43 ps) at slow_fast/c10f |
| TE_B->Z/A/fall, enable, Z rises | 9 of 25 miss, worst delay +14.28% (+11.18 ps) at exp_20p/c2f | 4 of 25 miss, worst slew -7.68% (-4.15 ps) at slow_fast/c2f, and -6.40% (-10.60 ps) at fast_slow/c2f |
| TE_B->Z/A/rise, disable | 5 of 5 miss, worst release -23.08% (-8.62 ps) at exp_20p | 2 of 5 miss, worst release -9.14% (-5.06 ps) at slow_fast, and -6.95% (-5.11 ps) at fast_slow |
| A->Z/!TE_B/rise, single source | 4 of 25 miss, worst slew +8.05% (+5.84 ps) at fast_slow/c2f | the same |

- Three changes of 694f11d and ecea6f0 moved them. The grids hold a_27_47# and a_214_47# where they are no node of the model (see "Runs for the fits"), which took the enable model with A high from +14.28% to +0.35% of delay at exp_20p/c2f. The floor on the node between stages (see "Rest state of a chain") gave the enable model with A low a value at every point. The disable models' kept-net grid with Z at VDD/2, and the output's couplings to the kept nets from it (see "Three-state models"), took the disable model with A high at exp_20p to -19.10% (-7.14 ps) with the first alone (a run of 694f11d with only that change added) and to -1.72% (-0.64 ps) with both.
- The enable models still miss on their slew, the model's output edge being 5 to 8% fast, because the netlist's a_27_47# moves while the model ties it to its rail. a_27_47# gates X0 and X1 (A high) or X8 and X10 (A low), through which Z switches, and the output edge kicks it through their gate capacitance against the small inverter X2 and X11. In one-off runs at slow_fast on ecea6f0's models, with a_27_47# held by a source in the probe netlist, the netlist's slew fell from 54.6 to 50.7 ps (A low, 10 fF, the model 50.2 ps) and from 53.5 to 51.5 ps (A high, 2 fF, the model 49.6 ps). A fix needs that gate and the stage that drives it as nodes of the model, which was not built.
- The disable model with A high misses only on the two-slope inputs, where the current falls to 10% on the slow part of the input. In a one-off DC run of ecea6f0's model with TE_B and Z held (Z at 0.9 V), the model's current agrees with the netlist's within 5% from TE_B at 0 to 1.0 V (netlist 106.8 and model 108.1 uA at 0 V, netlist 10.90 and model 10.51 uA at 0.8 V). Its 10% level is reached about 5 mV of TE_B early, and on a slope of 0.9 V/ns that is about 5.5 ps. This is the accuracy of the device laws in moderate inversion (X5 and X7 near a source-gate voltage of 1.0 V), as for nand4_2 above.
- A to Z rising was not found. With a_214_47# held in the netlist, its slew at fast_slow/c2f stayed at 72.1 ps against the model's 78.0 ps, so that gate is not the cause. At DC the model's first stage gives a_27_47# 0.961 V at A = 0.8 V where the netlist gives 0.931 V, with about 4% less gain there, which may account for part of it. These were one-off runs on ecea6f0's models.

### PMOS-exponent fault

`tests/faults/pmos_exponent_for_nmos.patch` puts the n of the stage's PMOS device law into every NMOS device law of a chain in the writer of `csm_fitted.sp`, after the fit. Playback runs that text, so nand4_2 B, C and D rising, whose NMOS stack carries the edge, miss and are left out of `csm.sp`, and `make check-csm` reports them as missing models. signoff's `[[fault]]` entry builds the models of nand4_2 and runs `make check-csm CELLS=sky130_fd_sc_hd__nand4_2`, so that the fault's copy plays back only the cell that the patch is checked on. The catch does not rest on a bound: with the fault, B rising missed by +33% (fast-then-slow input, 2 fF) in a run made for this step.

### Runs

One deck holds the four loads of a model, shape and side as points of a `.control` loop, and the decks run through the worker pool and its cache. The netlist decks do not name the model, so a refit runs only the model decks. A model deck includes its model from a file of its own under `build/runs/CORNER/CELL/playback/models/`, so a change to one model reruns only the decks of that model. The points simulated and the wall time of each side are printed as points a second.

With the extracted inv_1 as its own model (the test models of `tests/cases/csm/inv_1`), all 20 points of the rise model (the list before the driven load joined it) agreed to the 0.1 fs that `playback.csv` holds, and the same cell with 10 fF more at its output missed all 20 points of the fall model. Three runs of `stackarc playback` on these models at tt, with three ngspice runs at a time on a shared 8-core machine, simulated 29 to 32 netlist points a second. The model side ran at about the same rate, because these models are the netlist itself.

ebufn_2's fit and playback from an empty cache (`make build/cells/tt/sky130_fd_sc_hd__ebufn_2/playback.csv JOBS=3` on commit 6c7ba5d, with the scratch `nldm.json` and other runs sharing the 8-core machine) took 143 s of wall time. Playback's netlist side simulated 113 points in 7.4 s and its model side 163 points in 56.6 s (2.9 points a second). The model side includes three attempts at each of the 25 points of the enable model on which ngspice fails.

### CI sample

CI fits and plays back every model of the sample's three cells (16 models: inv_1 2, nand4_2 8, ebufn_2 6), and `make check-library` every model of the library. The sample holds both model forms, both planted faults and the three-state models. Rules that only the other cells reach (the merge of several states, the split of a non-unate pair by sense, chains of several stages) are held by unit tests.

### check-csm

`stackarc check-csm` reads `csm.json`, `playback.csv` and `csm.sp` of every cell and judges the numbers again with the bound of the configuration. It fails on:

- a model in `csm.sp` with a point over its bound, without a crossing or not played back
- a model of `csm.json` that is not in `csm.sp` and whose exact key is not a row of the pending list (a wildcard row excuses nothing)
- a fitted model that has no row in `playback.csv`
- a `csm:CELL/` row of a cell it reads that names a written model, or no model at all

A disable model needs a row at every shape with the load `held_half_vdd`, and its points are judged on the release time by the specification's bound. A row whose timing type differs from its model's in `csm.json` stops the check.

A missing or unreadable input file stops the check with exit status 2.

## Mapping

`make check-map` maps a small design of our own onto our library with Yosys and ABC and proves the netlist equal to its RTL. The design (`tests/cases/synth/adder_select.v`) is a 4-bit adder with carry in and carry out, whose sum output can be replaced by input a. The flow is `synth/check_map.sh`, which runs `stackarc tie-variants` and then `yosys -c synth/map.tcl`. It reads the RTL, runs `synth -top adder_select -flatten`, `abc -liberty` with the area mapper (`-script +strash;dch;amap`) on the mapping library, `opt_clean`, the techmap back to real cells and `stat -liberty` on our library, and writes `build/synth/SET/CORNER/adder_select.v`, where SET is `ci` for the sample's library and `library` for the whole. The cell counts of `stat` are printed.

### Tied variants

ABC cannot map onto our cells as they are. The library has no cell with two inputs, and `abc -liberty` aborts on it in Yosys 0.69 (an assertion in `giaNf.c`, ABC status 6, and "Could not match both phases of AIG node" with `-script +strash;map`). A copy of the library with one extra cell of function `(!A)|(!B)` and no timing mapped without error. We therefore give ABC cells with tied inputs, which are our own cells with some input pins joined.

The default script of `abc -liberty` ends in the `&nf` mapper, which stopped on a segmentation fault (ABC status B) with the sample's three cells and their variants. The delay mapper `map` maps the sample but stops on an assertion (`Delay > 0` in `sclLibUtil.c`) when a cell's timing sense disagrees with its function, before the proof can name it. The area mapper `amap` maps the sample and the whole library and lets the proof fail on a wrong function, so the check uses it for every library. A mapping check needs no delay optimisation.

`stackarc tie-variants --lib IN.lib --out MAP.lib --techmap TIE.v` reads our Liberty and writes every real cell unchanged, followed by the variants. For each single-output combinational cell and each partition of its n inputs into k blocks (2 <= k < n), the variant has one pin for each block, named after the block's first pin. It is kept only if its function depends on every block and no real cell or earlier variant has the same function up to a permutation of inputs. Cells are taken by increasing area, so the variant kept for a function comes from the smallest cell that gives it. Variant names are `CELL__tie_PINS` (`sky130_fd_sc_hd__nand4_2__tie_A_C` for A=B, C=D), and a name that is already taken gets `__2`, `__3` and so on.

- The area is the real cell's, and the function is a sum of products over the variant pins.
- A variant pin takes the capacitance and the timing groups without a condition of its first pin.
- Each group's `timing_sense` is set from the variant's own function. A group whose sense no longer fits is dropped, and a pin on which the variant is not unate keeps every group as `non_unate`.
- Three-state and sequential cells and cells with more than 6 inputs get no variants.

The tables of a variant are only estimates for ABC. The capacitance of the tied pins is not summed, and the arcs of the other pins of a block are not taken. The written netlist never holds a variant, because `techmap -map TIE.v` replaces each one by its real cell with the tied pins wired together (`_TECHMAP_REPLACE_`).

Yosys keeps every Liberty file that it converts for ABC in a cache under `TMPDIR`, keyed on the file's path and its modification time in whole seconds. When the tests rewrote the mapping library at the same path within a second, ABC mapped with the earlier library. `synth/check_map.sh` therefore gives each Yosys run an empty `TMPDIR` of its own.

### What the check proves

The check fails with a message on each of these:

- a cell of the mapped netlist that is not a cell of our library (a tie variant, a Yosys gate or any other cell)
- a netlist that is not equal to the RTL
- a Yosys or ABC error, or a missing file or setting

The proof is a `miter -equiv` of the RTL and the netlist with `sat -verify -prove-asserts`. The behaviour of each cell comes from its function in the kit's Liberty (`sky130_fd_sc_hd__tt_025C_1v80.lib` under `$PDK_ROOT`, read in place with `read_liberty`), never from our library. A wrong function in our library, which ABC maps with, therefore fails the proof wherever the mapping relies on it. A cell that ABC does not use, or a difference that a tie hides, is not judged here.

`MapFlow.python` runs the flow on these libraries:

| case | library | result |
|---|---|---|
| committed whole library | `liberty/tt/stackarc_tt.lib` | maps and proves |
| committed CI sample | `liberty/ci/stackarc_ci_tt.lib` | maps and proves |
| a2bb2o_1 with `B1&!B2` for `B1&B2` (`a2bb2o_function_changed.patch`) | patched copy of the whole library | proof fails |
| inv_1 with `A` for `!A` (`inv_function_changed.patch`) | patched copy of the whole library | ABC fails, because the library then has no inverter |
| empty techmap | whole library | variants stay in the netlist and are named |
| missing library | none | fails, naming the file |

inv_1 cannot be given a wrong function that still maps, because it is the only inverter that ABC gets. The patch on a2bb2o_1 is therefore the one that reaches the proof, and it needs a library that holds a2bb2o_1.
