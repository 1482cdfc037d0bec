Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. They worked concrete cases through it and reported the faults that they could show. The plan was fixed for each. A later change, the current-source model of disable arcs, was reviewed the same way by a reviewer who had only the requirements and the changed plan.

A covering test or run in the first issue is named below. Where the part is not built yet, the row names the step and the ``signoff/pending`` row that keeps it open.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1. ebufn_2, TE_B rising with A at 1: Z holds 1.8 V on a pure capacitor, so no disable delay can be measured.
     - high
     - Disable delay is a 10% output move under a pull resistor. Transitions are scalar 0, senses follow ``three_state``, and the first ebufn_2 run reads how signoff times these arcs.
     - ebufn_2 step, with a second simulation at one point. Open as ``stackarc:liberty:sky130_fd_sc_hd__ebufn_2/tt/present``.
   * - 2. ebufn_2 load index taken as the external capacitor: the first column is 2.75 fF heavier and rise delay about 29% high.
     - high
     - The capacitor placed at the output is the index less the pin's own capacitance. The Z capacitance is measured with no other load and A held.
     - ebufn_2 step, read against signoff's arcs items. Open with the same row.
   * - 3. mux2i_1 S to Y fall at 1.5 ns and 0.5 fF: entry-wise maxima pair a 356 ps delay with a 152 ps slew that no state gives.
     - high
     - Arcs without a condition are split by sense, and the delay and transition of each entry come from the same state.
     - ``SlowestState.TransitionGoesWithTheSlowestDelayWhenOrdersCross`` and ``SlowestState.PicksTheSlowerInBothOrders``. signoff's arcs check on mux2i_1 follows with that cell.
   * - 4. nand4_2 B to Y with A at 0 never switches, and signoff only notes a missing arc for kind models.
     - high
     - A failed arc is left out and listed, and ``make check-arcs`` fails on any sensitisable or kit arc that is neither written nor pending.
     - The ``controlling_side_input`` fault in ``signoff/stackarc.toml``, and ``CheckArcs.RemovedArcIsReported``, ``CheckArcs.WildcardRowExcusesNothing``, ``SpiceRuns.OutputThatNeverSwitchesFailsItsMeasure``.
   * - 5. The PMOS exponent used for an NMOS stack is refitted away, and fast inputs never show n.
     - high
     - The patch goes into the ``csm.sp`` writer after the fit, playback has slow inputs on every stack, and an unlisted omission fails ``make check-csm``.
     - Current-source step. Open as ``faults:pmos_exponent_for_nmos``.
   * - 6. The n-th power law missed the nand4 stack by 11.5% and a pfet_01v8_hvt by 15%, and lambda in saturation alone stepped the current at VDSAT.
     - high
     - Lambda in both regions, a DIBL term, fit weighted to the switching region, capacitances that follow the voltages, and one measured wider bound of at most 10% for a class that still misses.
     - Current-source step. Open as ``csm:fit``.
   * - 7. An 8 by 8 grid with midpoint probes needed about 32,000 points at one corner against 7,000.
     - high
     - A 7 by 7 base grid, one centre probe per grid cell in the same run, a cap of 14 points an axis, and a budget of about 13,000 points.
     - ``Refinement.*`` unit tests and ``make bench``, whose counts and times are in ``reports/tt_first_cells.md``.
   * - 8. Both fault copies rebuilt and re-characterised every cell, about 38 minutes on two cores.
     - high
     - Deck results are cached by the hash of the deck and the content of its includes, and files are rewritten only when they change.
     - ``ResultCache.KeyFollowsIncludedFileContent``, ``ResultCache.KeyIgnoresWhereTheProjectLies``, and the CI wall time that ``.ci/run`` prints.
   * - 9. nand4_1 D was 15.1% off the kit's tables and nand4_1 A 12.1%, which pulls the library median toward its limit.
     - medium
     - The series family is simulated for the studies only, and each cell's median is printed.
     - signoff's reference check, and the per-cell medians in ``reports/tt_first_cells.md``. The studies are open as ``study:*`` rows.
   * - 10. The mux2i_1 example assumed a path holding both S and its inverse.
     - low
     - The stage chain of an arc depends on its state.
     - ``Recognise.Mux2iSelectDependsOnState``.

Review of the disable-arc change
--------------------------------

The change defined the stack of a disable arc and played disable arcs back (first case of the second review of the plan). The reviewer's figures come from ngspice runs of ebufn_2's schematic netlist from the kit, at tt, made for the review and not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A disable arc has no path that turns on, so its stack is undefined, and playback left disable arcs out. A model that releases Z late or never would ship.
     - high
     - The stack is the path that turns off, and disable arcs are played back.
     - Current-source step on ebufn_2. Open as ``csm:fit`` and ``csm:playback/*``.
   * - With a pull resistor to the other rail, A at 1 and 20 kOhm, Z starts at 1.417 V, below the 10% threshold of 1.62 V, so no point can be measured. At 50 kOhm a model 5% weak everywhere moved the delay by 10 to 24%.
     - high
     - Playback holds the output at its driven level with a voltage source and times the output current falling to 10% of its start.
     - Current-source step. Open as ``csm:playback/*``.
   * - At 100 kOhm, 125 fF and 0.01 ns the netlist's disable delay is 870 ps, so 5% of it exceeds the kit's whole disable delay. A residual 300 kOhm pull that never releases Z passed at 0.5 fF.
     - high
     - A model whose current never falls to 10% misses, with that reason, and a missing crossing is never skipped.
     - Current-source step. Open as ``csm:playback/*``.
   * - At a 1.5 ns input and 50 kOhm, Z crosses its threshold with TE_B at 0.33 V, while the stack still carries most of its current, so the region where a wrong n shows is never reached.
     - medium
     - The current measure puts the slow-input figure near TE_B = 0.86 V, where the stack current is at 10%.
     - Current-source step. Open as ``csm:playback/*``.
   * - Disable delays can be negative at slow inputs (the kit's tables hold -104 ps at 1.5 ns), so a relative error is undefined.
     - low
     - The bound is |error| <= max(5% of |delay|, 2 ps).
     - Current-source step. Open as ``csm:playback/*``.

Review of the method choices
----------------------------

The choices made while building the first cells were reviewed in the same way: conditional arcs only for pin pairs with several states, decks of at most 40 points, the time step and stop rule, the refinement axis and the maximum load, the state of the pin-capacitance run, and the disable-arc playback above. The reviewer found the first two sound (the kit's tt library has no ``when`` on any of its 1842 timing groups). The figures come from ngspice runs of the kit's schematic netlists at tt, made for the review and not kept in the project, except where a row names a project run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ebufn_2 with A at 1 and Z held at 1.8 V: before the disable edge the driver carries only leakage (-3.9 pA), and the enable edge's coupling peaks at +8.27 uA and is still -16 nA at 1 ns. A current figure at the rail is noise.
     - high
     - The output is held at VDD/2, where the enabled driver carries 107 uA (A at 1) and -317 uA (A at 0).
     - Current-source step on ebufn_2. Open as ``csm:playback/*``.
   * - mux2i_1 S rising: the maximum load is 70.3 fF in one state and 203.5 fF in the other, and buf_8's is 1140 fF rising against 2814 fF falling. Taking the wrong one ends a table at 2.8 times the transition limit.
     - medium
     - Already so: an output's load axis ends at the smallest maximum load over all its arcs, states and edges, which is also its ``max_capacitance``.
     - ``MaximumLoad.SmallestOfAnOutputsTablesInBothOrders``, and buf_8's ``max_capacitance`` of 1.131 pF in ``liberty/tt/stackarc_tt.lib``, set by its rising edge.
   * - The time step taken from the slow-input line is several times too coarse at a fast input and small load: buf_8 rise at 0.01 ns and 0.5 fF came out 1.08 ps (10.6%) high in transition, mux2i_1 S 1.68 ps.
     - medium
     - The maximum-load runs also give a line at the fastest input, and the step is an eighth of the transition taken between the two lines by the input transition.
     - ``TimeStep.ExpectedTransitionBetweenTheLines``, and runs of six table entries of buf_8 and nand4_2 against a 0.1 ps step: within 0.18 ps of delay and 0.33 ps of transition (``doc/method.md``).
   * - nand4_2 D falling, transition, grid cell 0.651 to 1.5 ns by 27.2 to 73.8 fF: the two axes' curvatures cancel at the centre (-0.09%), while the midpoint of the 73.8 fF edge is off by 2.03% (10.4 ps), so the cell is never refined.
     - low
     - Not fixed. The error is inside the specification's 5% that signoff checks between grid points. Probing every edge midpoint would add about 84 points a table to the 1731 of nand4_2. The case stays open in the closing note of the first cells.
     - Open.
   * - mux2i_1 S: the capacitance is 4.050 fF rise in one state and 3.860 fF in the other, so the figure depends on which state is taken first.
     - low
     - Every sensitising state of the pin is run, and the largest rise and the largest fall are written.
     - ``PinCapacitance.LargestRiseAndFallInBothOrders``, and signoff's capacitance items.
   * - Centre probes were to run in a second pass of the table's deck, but the 49 base points alone fill two decks of 40.
     - low
     - Each round's decks hold only points that no earlier round ran, so earlier decks keep their cache keys.
     - ``ResultCache.KeyFollowsIncludedFileContent`` and the cache counts that ``stackarc characterise`` prints.

Review of the current-source model change
-----------------------------------------

Runs of nand4_2 made for the plan showed that one current source per arc misses the far inputs of a stack, so the plan took two forms, single source and chain. One reviewer who had only the requirements and the changed plan reviewed the change, working cases through the plan's figures and short ngspice runs of its own. The first two rows are the findings on the chain form, covered by the chain step. The others are covered by the single-source step.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The subthreshold term, written without a threshold or a Vds factor, jumped from 71 uA to 0 at VTH and reached 1.35 mA at an upper device's threshold. The model's operating point with D low put nand4_2's inner nodes at 0.97, 0.93 and 0.92 V against the netlist's 1.38, 1.35 and 1.34 V, and D rising from there met 0 of 10 points.
     - high
     - The gate drive joins subthreshold and strong inversion smoothly at VTH and the current is zero at Vds = 0. The device laws add the second reference's subthreshold current with its own slope, which levels off above its threshold, and DIBL that grows with source bias. Each kept net draws its measured junction leakage, which in ngspice is mostly gmin and sets where the netlist rests. No ``.ic`` is used.
     - ``FittedModels.ChainRestsWhereTheNetlistRests``: every kept net of the six chain models within 6.5 mV of the netlist's operating point (D low: 1.378, 1.351 and 1.342 V against 1.380, 1.345 and 1.335 V). Playback of nand4_2 B, C and D rising in ``reports/tt_csm.md``, where B meets every point and C and D miss by 5.2% and 8.2% in slew and stand on ``signoff/pending``.
   * - The form was chosen from the path that turns on, which sent nand4_2 D falling to the single source, while n1 to n3 hang on Y through A, B and C. The single source missed 7 of 15 such points, all late (worst 14.8%).
     - high
     - A stage takes the chain whenever an inner net is joined to its output through devices that stay on during the edge, in either network, and the rule is applied to every stage of the arc's chain.
     - ``FormRule.Nand4InputAIsSingleInBothEdgesAndDIsChain``, and playback of nand4_2 B, C and D falling, 25 of 25 points each within 5% or 2 ps (``reports/tt_csm.md``).
   * - The figures for the single source (inv_1 and nand4_2 A, 30 of 30) came from a law with a current-limit factor that the plan did not contain. Without it nand4_2 A met 29 of 30 on delay and 23 of 30 on slew (6.1%), and with it the fitted n is 6.5 at A against a device n near 1, so a hand check or fault on that n would mean nothing.
     - high
     - The single source carries the limit factor in both networks. The n of the hand check, the study and the fault is the device law's, fitted to in-place sweeps of each device group.
     - ``HandCheck.FittedNAgreesWithTheTwoPointExtraction`` (in the chain step hd NMOS 1.15 against 1.07, PMOS 1.33 against 1.32), and playback of inv_1, nand4_2 A and buf_8 on 25 unseen points each, every point within the bound (``reports/tt_csm.md``).
   * - The unbounded per-position compound fit ran away at nand4_2 D (n = 3.77, VD0 = 9.34 V, lambda = -0.385), because the stack current rises only from 157 to 189 uA between Vgs = 1.3 and 1.8 V.
     - medium
     - The compound fit is bounded (0.01 V <= VD0 <= VDD, lambda >= 0, n from 0.8 to 12) and written with its worst error. The study reads delays and device n, and the compound figures only with their errors.
     - ``Fit.BoundedParametersStayInTheirRange``, and the compound table of ``reports/tt_csm.md``, where B, C and D end on the lower bound of n, marked so, with worst errors of 7.8%, 19.5% and 31.0%.
   * - Playback run one process a point at a 1 ps step would take about 29 minutes on two cores for the whole tt set, which with characterisation and signoff breaks the 45 minutes of CI.
     - medium
     - Playback runs in ``.control`` loops, four loads a deck, at the table step rule, and the netlist decks are cached. CI time is measured on two cores with the first cells.
     - The CI time and the playback's share on two cores in ``reports/tt_csm.md``, and ``make bench``.

Review of the single-source model as built
------------------------------------------

The current-source model as built changed the plan's section on it: in-place device sweeps instead of bottom-k stack sweeps, a probe netlist with split stage rails, a capacitance matrix of four non-reciprocal entries from two AC excitations, the law's clamps and normalisation, the fit weights and floors, and 20 playback points a model with an RC pi load. One reviewer who had only the requirements and the changed plan reviewed it, with Magic extractions and ngspice runs of its own and a fitter of its own, made for the review and not kept in the project. The fixes are in this step unless the row says otherwise. A run named "in a copy" was made for this table and not kept.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The plan put the PMOS-exponent patch in "the csm.sp writer", while playback runs ``csm_fitted.sp`` and ``csm.sp`` is written after it. A patch there would ship inv_1 with the PMOS n (delay +23% at the 300 ps exponential, +77% fast-then-slow, both at 2 fF) behind passing points.
     - high
     - The subcircuit writer of ``stackarc fit`` writes ``csm_fitted.sp``, which playback runs, and ``csm.sp`` is a copy of the passing subcircuits. ``check-csm`` now fails on a subcircuit of ``csm.sp`` that differs from the one played back. The fault's patch goes into that writer.
     - ``CheckCsm.WrittenModelThatDiffersFromThePlayedOneFails``, ``CheckCsm.MissingFittedModelFileFails``. The fault itself comes with the chain step, open as ``faults:pmos_exponent_for_nmos``.
   * - The form rule sends a stage to the chain for inner nodes hanging on the output in either network, but the plan's chain keeps only the stack that carries the edge, so for nand4_2 B, C and D with Y rising the nodes that forced the chain are in neither form. By the reviewer's count, 68 of the 88 tables take the chain, every mux2i_1 and ebufn_2 table among them. The reviewer proposed the single source with the hanging nodes in its output capacitance.
     - medium
     - The rule stays, and the chain form must keep every inner node joined to the output through devices that stay on, with their devices' laws, not only the carrying stack. With the form forced to the single source in a copy, and the inner nodes free in the AC grids as proposed, nand4_2 B falling met all 25 points, C falling missed by +7.9% and D falling by +14.4% (exponential 20 ps, 2 fF), and B, C and D rising by up to -19.3% in delay and +32.6% in slew.
     - ``FormRule.Nand4InputAIsSingleInBothEdgesAndDIsChain``, and the run in a copy above. The chain form is open as ``csm:fit`` and the six ``csm:sky130_fd_sc_hd__nand4_2/...`` rows.
   * - The playback budget took 15 points a model and a chain share near 26%. At 20 points and 68 chain tables of 88, with the plan's per-run times, playback alone takes about 67 minutes on two cores.
     - medium
     - The count is 25 points a model now (5 shapes by 5 loads). The single-source models run in ``.control`` loops from the cache, and their time on two cores is measured. The fixed list of arcs that CI plays back is set in the chain step, from measured chain times.
     - The CI time and playback's share on two cores in ``reports/tt_csm.md``.
   * - With an ideal source at the input, the model's input row (C_in,in, C_in,out) shows in no playback figure. Through 10 kOhm, stand-in models with 0.70 fF and 2.11 fF at the input were -8.7% and +3.9% against the netlist.
     - medium
     - A load of the playback list drives the input through 10 kOhm, and every delay is taken from the source before the drive resistance.
     - ``PlaybackRuns.InputCapacitanceShowsThroughTheDriveResistance`` (10 fF too much at the input passes the ideal point and misses the driven one), and the ``c10f_drive10k`` points of every model in ``reports/tt_csm.md``.
   * - The plan did not say whether the inner nets are free or held in the capacitance grids. At nand4_2 A, 1.8 V in and 0.3 V out, C_out,out is 8.32 fF free and 5.17 fF held.
     - medium
     - Already so in the build: the grid decks force only the stage's input and output, the held pins and the next output's AC ground. The method note says so.
     - ``CapacitanceGrid.InnerNetsOfASingleSourceStageStayFree`` (8.32 fF against 5.17 fF).
   * - The bounded compound law rails at its n bound at nand4_2 C and D, and its ID0 (197.7 to 234.6 uA) is not the network's 188.7 uA at Vgs = Vds = VDD, so the study would report a bound as a measurement.
     - medium
     - ID0 is held at the measured network current, and a parameter that ends on its bound is written in ``at_bound`` and printed "(at bound)" without standing as a figure.
     - ``CsmReport.test_fit_tables_from_csm_json``, and the compound table of ``reports/tt_csm.md``.
   * - The hand check's formula wrote vT for VTH / VDD while the law uses vT for the thermal voltage. Read as the thermal voltage, the formula gives 183.1 ps against 307.6 ps simulated.
     - medium
     - The method note writes VTH / VDD, with VTH taken at Vds = VDD. The code used VTH / VDD already.
     - ``HandCheck.ClosedFormInverterDelayAgainstSimulation``.
   * - A model mirrored about a constant 1.8 V rests 200 mV above the rail of a deck at 1.6 V, and the rest-state test covered neither nand4_2 A nor buf_8's inner node.
     - low
     - The pull-up is mirrored about the model's ``vpwr`` node, with the normalisation at the corner's VDD. The rest-state test covers every written model, its inner node, and a second supply.
     - ``FittedModels.RestAtTheRails`` (24 operating points at 1.8 V and 1.6 V) and ``LawExpression.NgspiceGivesTheSameCurrent``.
   * - At the later corners the n hand check loses margin (ff PMOS +14.8% against the 15% tolerance) and the PMOS-exponent fault may escape at ff, where the NMOS and PMOS n are 1.069 and 1.090.
     - low
     - Not fixed here. The fault's build stays at tt, and the corners step sets its tolerances from its own runs.
     - Open as ``stackarc:liberty:ss/present`` and ``stackarc:liberty:ff/present``.
   * - The own entry of a node between stages is taken with the next stage's output at its static value. At buf_8's inner node it is 20.3 fF with the output free against 18.5 fF with it held at 0 V or 0.9 V.
     - low
     - Not fixed. buf_8's models meet the bound on every point (``reports/tt_csm.md``). A multi-stage model that misses will take the entry from both stages' grids.
     - Playback of buf_8, 50 points.
   * - n_s had no lower bound, and from a poor start a fit settled at its floor with a worst error of 31%, where the reviewer read the exp() clamp as capping the gate drive.
     - low
     - n_s is kept at 1 or more. Past the clamp the gate drive goes on as its asymptote, so the clamp caps nothing, and the method note says so.
     - ``LawExpression.NgspiceGivesTheSameCurrent`` at a full drive, ``Fit.RecoversKnownParametersFromSyntheticData``.
   * - The plan's sentence that exactly one gate of mux2i_1's output stage switches is false, and a model's input row could leave out the other gate loads of the pin.
     - low
     - The input row is excited at the cell pin with the whole cell present, so it holds every gate that the pin drives. The sentence is the plan's. The recognition already builds each state's own chain.
     - The mux2i_1 step, open as ``stackarc:liberty:sky130_fd_sc_hd__mux2i_1/tt/present``.
   * - The plan's budget row counted 15 points a model and its playback section 20.
     - low
     - Folded into the budget finding above: 25 points a model.
     - As above.

Review of the chain form as built
---------------------------------

The chain form changed the plan's current-source section again: every device group of a chain stage with its own law, the kept nets' capacitance and leakage, the subthreshold part of the device fit, and at the time of the review one fit of the device laws over all points with the subthreshold ones in log, which gave the hd NMOS n = 1.44, and a wider bound of 9.9% for class chain/1. One reviewer who had only the requirements and the changed plan reviewed it, with Magic extractions of inv_1 and nand4_2 and ngspice runs of its own at tt, made for the review and not kept in the project. The step was changed after the review where the row says so.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - mux2i_1's output stage has gates S and !S, so every S edge switches two of its gates, and in ebufn_2 TE_B and its inverse both gate Z's stage. A chain stage that holds every gate but its input at a rail stops the fit with an error on all of those models.
     - high
     - A gate that changes is bound to its node in the model when it is the arc's input or the output of an earlier stage of the arc's chain. Any other gate that changes still stops the fit with an error that names it.
     - ``ModelWriter.ChainGateOnTheArcInputIsBoundToTheModelInput``. The models of mux2i_1 and ebufn_2 come with their steps and stay open as their ``stackarc:liberty:.../tt/present`` rows and ``csm:fit``.
   * - With the subthreshold points in the one fit, n moved to 1.44 against 1.07 from the paper's two points, so the 15% hand check failed, and a doubled n would fail it the same way. The fit without them passes it (1.14 against 1.07, 1.30 against 1.32).
     - high
     - The device laws are fitted in two steps. The first takes the points above 1% of the peak and sets every parameter but the subthreshold term, n among them. The second fits the subthreshold term alone, whose current levels off at a plateau of about 1e-10 A, so it cannot move the current above threshold.
     - ``HandCheck.FittedNAgreesWithTheTwoPointExtraction`` at 15%: hd NMOS 1.152 against 1.070, PMOS 1.333 against 1.324. ``Law.SubthresholdTermJoinsSmoothlyAndLevelsOff``.
   * - The device sweeps read the current at the bottom end, where ngspice's gmin gave -3.0 pA at a bottom end of 1.5 V for every gate voltage up to 1.6 V, with the wrong sign and inside the band judged in log.
     - medium
     - The device sweeps run at gmin 1e-15 S. The kept nets' leakage sweep keeps the default gmin, so the model carries the junction and gmin current there, where it sets the rest state. Bottom steps of 1.2 and 1.5 V reach the rest levels of nand4_2's inner nets.
     - ``FittedModels.ChainRestsWhereTheNetlistRests``.
   * - The wider bound of 9.9% was given to class chain/1, while the models it was measured on were falling-input models of class chain/1 and the rising misses of class chain/2+ had another cause, and chain/1 models of later cells would inherit a figure nobody measured on them.
     - high
     - The wider bound is dropped. With the two-step device fit, B, C and D falling meet 5% or 2 ps at every point. C and D rising still miss and are left out and listed with their errors.
     - ``PlaybackConfig.CommittedListHasFiveShapesByFiveLoads`` (no wider bound in the committed list), playback in ``reports/tt_csm.md``, and the two ``csm:sky130_fd_sc_hd__nand4_2/.../rise`` rows of ``signoff/pending``.
   * - If check-csm judged playback.csv without playing back the written text, the mutated laws of the PMOS-exponent fault would never be simulated.
     - medium
     - No change: the patch sits in the writer of ``csm_fitted.sp``, which is the text that playback runs, and check-csm fails when ``csm.sp`` differs from the text that was played back.
     - signoff's ``pmos_exponent_for_nmos`` fault, caught by ``make check-csm`` with nand4_2 B, C and D rising missing (B rising +33%).
   * - Kept nets driven through 1 F gave own entries 0.15 to 0.23 fF off (a_277_47 at (0, 1.8 V): 1.897 fF against 1.747 fF through 1 mF or a source), and they wandered with frequency.
     - medium
     - Kept nets are driven through 1 mF. Their rows now come from the kept-net grid, where each kept net is forced by a source.
     - ``SweepReaders.CapacitanceGridNeedsEveryExcitation``, and the chain playback in ``reports/tt_csm.md``. The one-point comparison of two couplings that the reviewer proposed is not written.
   * - On the rail rows, conducting devices at Vds = 0 take their source and drain from the sign of a roundoff residual, and C_out,out at D = 0, Y = 1.8 V was 6.094 fF through a capacitor against 6.958 fF with sources.
     - low
     - Not changed. It touches only the last 0.1 V interval of the grid, and no delay effect was shown.
     - Not covered. Named in the closing note of this step.
   * - The plan gave 15, 20 and 25 points a model in three places, and scaled to 25 points the playback alone would take about 48 minutes on two cores.
     - medium
     - One list of 25 points. The law and every capacitance table sit on helper nodes, and each table is written from its singular value decomposition, so a nand4_2 chain model runs a slow input in 6 s instead of 56 s. CI time and the playback's share are measured on two cores.
     - The CI time on two cores in ``reports/tt_csm.md``.
   * - The hand check's formula used vT, which the law uses for the thermal voltage. Read so, it gives 174.5 ps against 307.6 ps simulated.
     - low
     - The method note writes the formula with VTH / VDD, and the test takes VTH at Vds = VDD from the NMOS device law.
     - ``HandCheck.ClosedFormInverterDelayAgainstSimulation`` (291.8 ps against 307.5 ps, with the PMOS law 506.2 ps).

Review of the three-cell change
-------------------------------

Bringing a2bb2o_1, mux2i_1 and o311ai_1 in changed the plan in four places: a stage whose output changes and gates a stage of the chain joins the chain (mux2i_1's inverter on S), kept nets whose rail devices need one gate at both levels take separate leakage sweeps (a2bb2o_1's AOI stage), check-arcs holds every conditional arc of a pair with several states, and the Yosys mapping gives ABC tied-input variants of our cells. One reviewer who had only the requirements and the changed plan reviewed it, with Yosys runs on a Liberty of its own and ngspice runs of the extracted mux2i_1 at tt, made for the review and not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ``miter -equiv`` without ``-make_assert`` leaves ``sat -verify -prove-asserts`` nothing to prove, and a netlist with one inv_1 input moved from a[2] to a[1] passed.
     - high
     - None needed as built: ``synth/map.tcl`` runs ``miter -equiv -flatten -make_assert``. With it the reviewer's broken netlist failed.
     - ``MapFlow.python``: the a2bb2o_1 function patch maps onto a wrong function and must fail on the proof.
   * - The output stage of mux2i_1 has two changing gates (S and its inverse) in every S arc, and the AC grid excites only the stage input, so the coupling of the inverse to the kept nets (0.158 fF to a_193_47#, 0.184 fF to a_27_297#) is not in the model. Removing those two extracted capacitors moved the delay at 2 fF by -4.1% to +3.8%.
     - medium
     - Every gate of a stage that is a node of the model and not the stage input is excited in both AC grids of the stage, and its couplings to the stage's other nodes are written. Left free, the inverse had followed S through the inverter and put up to 2.6 fF of false coupling into S's column. S falling with A0 low and A1 high now passes (+2.60%), and S rising misses at one point by +5.06% and stays listed. The gate is not an axis of the grid of its own.
     - ``CapacitanceGrid.SwitchingGateBesideTheInputIsExcited``, and the ``csm:sky130_fd_sc_hd__mux2i_1/S->Y/!A0&A1/rise`` row of ``signoff/pending``.
   * - check-arcs could pass a library whose conditional arcs have the wrong type or sense if it matched on ``when`` alone, it does not check single-state pairs, and it compares ``when`` as text.
     - medium
     - Matching is on related pin, pin, type, sense and ``when`` together, so a disable arc never stands in for an enable arc of the same state and a conditional arc of the wrong sense is missing. Pairs with one state get no conditional arc by the method, and an extra conditional arc is not reported. ``when`` is compared with blanks removed, so a library that spells an equal condition otherwise fails rather than passes.
     - ``CheckArcs.RemovedStateIsReported``, ``CheckArcs.StateWithoutItsConditionIsReported``, ``CheckArcs.ArcOrderDoesNotMatter`` (conditions with blanks, in another order).
   * - The hand check's vT can be read as the thermal voltage, which gives 176 ps against 311 ps simulated.
     - medium
     - Fixed before this change: the method note writes the formula with VTH / VDD.
     - ``HandCheck.ClosedFormInverterDelayAgainstSimulation``.
   * - A tied variant pin took only its first pin's capacitance (o311ai_1 with A1, A2 and A3 tied: 2.369 fF against 7.167 fF).
     - low
     - A tied pin's capacitance, rise and fall capacitance are the sums over its block.
     - ``TieVariants.CountFunctionPinsAndCapacitance`` (S and A0 tied: 0.0086 pF).
   * - Playback counts disagreed in the plan, and 88 models at 20 points scale to about 39 minutes on two cores, which with characterisation and signoff would pass 60 minutes.
     - low
     - One list of 25 points. With the whole set, a two-core CI run of 38fe531 took 64.7 minutes, so CI fits and plays back the first sensitising state of each pin pair and edge (36 of 82 models), and the others are printed as outside the CI list.
     - The CI times in ``reports/tt_three_cells.md``. The CI list and its test were later replaced by the fixed CI sample (findings 16 to 20 below), whose two-core time is in ``reports/ci_sample.md``.

Review of the changes after that review
---------------------------------------

Runs of the three cells then added the junction clamp and the 1e15 ohm floor on kept nets, the excitation of a second switching gate of a stage in its AC grids (the fix of the second row above), the current-limit factor written in logs, and the CI list. One reviewer who had only the requirements and the changed plan reviewed them, with Magic extractions of nand4_2, ebufn_2, mux2i_1 and o311ai_1 and ngspice runs of its own, made for the review and not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The CI run of 58cec25 took 53.1 minutes on two cores against the plan's 45, 6.9 minutes under the specification's 60, and ebufn_2 will add 6 tables and 4 CI models (about 1.5 to 4.5 minutes by the reviewer's arithmetic).
     - high
     - Not fixed in this step. The time and its parts are reported, and the step that adds ebufn_2 must measure CI again and cut it, by a fixed rule, where it passes the budget.
     - ``reports/tt_three_cells.md`` (CI time).
   * - The CI list takes the first sensitising state of each pin pair and edge, an order the plan does not define, and it need not be the slowest state. For o311ai_1 B1 at 10 fF and 100 ps, the state with A1 alone high is 15.8% slower in delay than the state with A3 alone high. For mux2i_1 S, CI runs only the state where S reaches Y through its inverter.
     - medium
     - The order is the one of ``arcs.json``: side-input rows counted up with the first side input as the least significant bit, so o311ai_1 B1's first state is A1 alone high, the slowest of the reviewer's three. The direct state of mux2i_1 S is run outside CI, and its side-gate grid by a unit test in CI. Choosing the state with the most kept nets joined to the output is not built.
     - ``CapacitanceGrid.SwitchingGateBesideTheInputIsExcited``, and the full run named in ``reports/tt_three_cells.md``.
   * - The exp() of a softplus clamped at 40 would cap the limit factor for k (ln Isat - ln Ilim) above 40 (k = 20, Isat = 8 Ilim: +8.3%) and the gate drive at ff (-40 C, 1.95 V, where the argument reaches 42).
     - low
     - None needed as built: past 40 both softplus terms go on as their asymptote (z, and the drive's u), so nothing is capped, and ln Isat is formed as ln ID0 + n ln x.
     - ``LawExpression.NgspiceGivesTheSameCurrent`` (knees 0.6 and 3).
   * - The level at which a second switching gate on a cell input is held was not defined, though only the switching input itself can be one.
     - low
     - None needed: such a gate is held at its level before the edge. The reviewer found its couplings to Z of ebufn_2 the same at either level (0.040 fF), only its own entry changing, which the model takes from elsewhere.
     - ``CapacitanceGrid.SwitchingGateBesideTheInputIsExcited``.
   * - A gate that floats at DC and is driven through 1 mF has a level only if its driving stage is powered in the grid deck.
     - low
     - None needed as built: the grid decks hold the whole probe netlist with every stage's rails powered, so the gate sits at its driver's output.
     - ``CapacitanceGrid.SwitchingGateBesideTheInputIsExcited`` (the excited gate's coupling within 0.02 fF of the extracted 0.158 fF).
   * - The clamp is stiffer than the netlist's junctions near -0.5 V (100 uA against 10.2 uA at -0.6 V), and an NMOS-only net has no junction to VPWR to match above the supply. The floor moved nand4_2's rest state by 7 uV.
     - low
     - The method note and the comment no longer say that the junctions hold the net the same way. The clamp stays: in the reviewer's 10 ps excursions the kept nets stayed between -0.19 and 1.61 V, where it does not act.
     - ``FittedModels.ChainRestsWhereTheNetlistRests``.

Review of the three-state change
--------------------------------

The first ebufn_2 runs changed the disable delay from a 10% output move under a pull resistor to the current into a source that holds Z at VDD/2, and showed how signoff loads and times three-state arcs. One reviewer who had only the requirements and the changed plan reviewed the change, with ngspice runs on the extracted ebufn_2 and on the kit's schematic netlist, OpenSTA and Yosys runs on a test library of its own, and `signoff help`, all made for the review and not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - signoff places the whole index at Z, so every timed ebufn_2 table misses at light loads (A to Z rise at 10 ps: 84.0 ps with 0.5 fF placed, 126.2 ps with 5.3 fF), the A to Z tables as well as the enable ones. One enable point and one disable point would not stand in for that, and a ``tool:`` row that covers accuracy items would put an accuracy gate on the list.
     - high
     - ``stackarc check-three-state`` runs one grid point and one point between grid points of every delay and slew table into Z (A to Z, enable and disable), with decks of its own that place the index less Z's capacitance, holds them to 5% or 2 ps and fails CI on a miss. The ``tool:`` rows name signoff's items of ebufn_2 that its loading makes miss.
     - ``make check-three-state`` in CI, and the ``ThreeStateCheck`` tests.
   * - Z's capacitance on the extraction is 4.4 to 5.2 fF, not the kit's 2.75 fF (the kit's schematic netlist gives 2.56 to 3.18 fF), so Z's first index is about 5.5 fF and the kit's first column lies below it. The single value cannot carry the 0.9 fF between the states.
     - medium
     - The larger state's mean, 5.06 fF, is written and the first index is 5.56 fF. Writing rise and fall capacitances and taking off the one of each output edge is not built.
     - The capacitance table in ``doc/method.md`` and the kit comparison in ``reports/tt_ebufn2.md``.
   * - The held-output disable delay matches the kit at the fastest input only. For 1 to Z, 31 of 49 entries are more than 10% off the kit, and the kit's slow-input entries change with load (-103.7 to -60.9 ps), which no held output can give. Holding Z 10% from its rail gives 20.5 ps instead of 36.2 ps.
     - medium
     - VDD/2 stays, the level the playback of disable models uses, and the error of each disable table against the kit is reported with the cell's median with and without them.
     - ``reports/tt_ebufn2.md``.
   * - The DC operating point of a floating Z lies past the 50% point of the coming edge (1.34 V with A at 1), and starting the inner node a_320_309# at 0 V instead of its DC level moves the enable delay by 7%.
     - medium
     - Z is held at the other rail through the operating point by ``.ic`` and released when the transient starts, so the inner nodes start at their held DC level, as signoff's own pull does.
     - ``EnableStart.TableDeckStartsTheOutputAtTheOtherRail``, and signoff's enable items that pass at the maximum load.
   * - Z's AC capacitance runs from 2.15 to 7.83 fF over its voltage, so an AC check at one bias cannot stand for the charge over the swing, and signoff checks input pins only.
     - medium
     - The second simulation integrates the AC capacitance over Z's DC levels (5 mV steps) with the driver off.
     - ``OffCapacitance.AgreesWithAcAnalysis`` (5.12 fF against 5.06 fF with A at 1).
   * - The edge of each disable table was not stated. OpenSTA takes 0 to Z from ``cell_rise`` and 1 to Z from ``cell_fall``, and a swap puts 36.2 ps where 46.7 ps belongs.
     - low
     - A at 0 writes ``cell_rise`` and A at 1 writes ``cell_fall``, as ``arcs.json`` names the disable edges.
     - ``make check-three-state``, which runs both disable tables at the state of each.
   * - The signoff facts in the plan named no run, and its 3.25 fF deck figure came from a probe library, not from the plan's own grid.
     - low
     - The method note names the run of each figure.
     - ``doc/method.md`` ("What signoff checks").

Review of the three-state models, held gates and node floors
------------------------------------------------------------

Fits of ebufn_2 added three rules to the current-source model: the other-rail start and the VDD/2 grid of three-state models, a gate that is no node of the model held at its DC level in the capacitance grids, and a floor on each node between stages. One reviewer who had only the requirements and the changed plan reviewed them, with ngspice runs of its own on the extracted netlists, made for the review and not kept in the project. Its runs held one net of the netlist at a time, so they measure the structural error of an otherwise perfect model.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Holding a gate that switches in the edge is wrong: mux2i_1 with A0 low and A1 high, S_B held, is 6.8% slow (34.5 against 36.8 ps at 0.5 fF), and ebufn_2's disable with A high is 40% late with a_214_47# held.
     - high
     - None needed as built. The held rule takes only gates that are no node of the model, and a gate that changes in the edge and is no node of the model stops the fit. Both nets named are side stages of their chains and so nodes of the model, S_B of mux2i_1's S models and a_214_47# of every TE_B model, with their extracted couplings written.
     - ``CapacitanceGrid.SwitchingGateBesideTheInputIsExcited`` and ``ModelWriter.StageAfterASideStageTakesTheArcInput``.
   * - A gate held at its rail on a weak driver is wrong for the edge: ebufn_2's a_27_47# moves by 0.26 V (A low) and 0.12 V (A high) during an enable edge, and holding it moves the enable delay by 6.7% at 0.5 fF and the slew by 7.3% at 10 fF.
     - high
     - Not built. Making such a gate a node of the model, driven by its stage's law, is the fix. ebufn_2's two enable models miss on their slew for this reason and stand on ``signoff/pending``.
     - ``doc/method.md`` ("Models that miss") and the pending rows.
   * - The held-output release checks neither Z's own capacitance nor the laws at other Z levels, and a coupling of 0.124 fF moves it by 13 ps. With a slow input the release is negative (-8.2 ps at 500 ps with A high).
     - medium
     - Not built. A disable point with a free output (a second driver switching the bus) would check the rest of the model. A negative release is a valid figure, as a negative delay is in the tables.
     - The closing note of this step.
   * - A disabled model's output has no level of its own, and the netlist rests ebufn_2's Z at 0.45 V (A low) or 1.34 V (A high). Without ``.ic`` a user's deck gets neither.
     - medium
     - ``doc/formats.md`` states that a deck must start an enable model's output at the other rail, as playback does. A rest-state test of the disabled output is not built.
     - ``doc/formats.md`` (``csm.sp``).
   * - The floor does not remove the cause: a law without slope at Vds = 0 cannot pull a node back from past a rail, where the netlist overshoots (inv_1's Y by +278 and -247 mV at 0.5 fF). A one-sided toy law undershot to -132 mV against -44 mV and was 7% slow.
     - low
     - Not built. A law odd in Vds would keep the floor to the DC path alone. The toy was not the project's fitted model, and the playback list's smallest load is 2 fF.
     - The closing note of this step.

Review of the CI sample and the whole-library run
-------------------------------------------------

Seven cells at tt took 54.8 minutes of CI on two cores, so CI now builds and judges a fixed sample (inv_1, nand4_2 and ebufn_2) and ``make check-library`` judges the whole library outside CI. One reviewer who had only the requirements and the changed plan reviewed the change by reading the plan, the locked files, signoff's manual and the measured CI reports. The plan and the lock were fixed for each finding, and the runs that cover them are in ``reports/ci_sample.md``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16. A sample cell that misses had no row that the lock allows. ebufn_2's own median is 11.66% and it holds 28% of the sample's table points, so the sample's median can cross 10% while the whole library's stays near 6.3%. buf_8 at ss (21%) had no cell row either.
     - high
     - The locked list holds ``stackarc_ci:liberty:CELL/CORNER/present`` for the three sample cells at every corner and ``stackarc:liberty:CELL/CORNER/present`` for every cell at ss and ff. The project's list drops the rows under which nothing fails, as signoff requires.
     - ``signoff lock`` inside ``signoff run`` of ``make check``, and the sample's median of the two-core CI run in ``reports/ci_sample.md``. Each cell's median at ss and ff comes with the corners step.
   * - 17. Rows of arcs and models left out carry no corner, so a model that missed at tt and at ss would pass ``make check-csm`` at ss under tt's row and figure.
     - medium
     - Keys carry the corner (``arcs:CELL/CORNER/ARC``, ``csm:CELL/CORNER/ARC``) and both checks match them by corner.
     - Not built. The corners step adds it with a unit test of each check that has a row at tt and a miss at ss. Only tt is built today, so no row can hide a miss at another corner yet.
   * - 18. CI never held the committed whole library. A change to nand4_2's deck would refresh the sample's library while ``liberty/tt/stackarc_tt.lib`` kept the old tables with CI green, and a broken slowest-state merge shows only in cells outside the sample.
     - medium
     - The whole library's header names a hash of the flow inputs (``CMakeLists.txt``, ``config/``, ``extract/``, ``src/``, ``templates/``) and ``make check`` fails first when the checkout's differs. Every issue that touches the flow runs ``make check-library`` and commits its library. The merge rules that only other cells reach have unit tests with unequal values in both orders.
     - ``FlowInputs.*`` (the hash against a ``sha256sum`` manifest, one changed template fails naming both hashes, a missing, garbled or repeated hash line fails), ``make check-inputs`` in ``.ci/run``, ``SlowestState.SeveralStatesEachSlowestSomewhereInAnyOrder``, ``DefaultArcsBySense.*`` and ``Recognise.A2bb2oInvertedInputsPassTheInnerStage``.
   * - 19. The whole-library budget was about twice too small. Six cells at tt took 988 s on eight jobs, so three corners take about 49 minutes before ebufn_2, extraction and signoff, against 30 in the plan.
     - medium
     - The budget is 60 minutes on eight cores at three corners, and the performance goal stays the faster figure.
     - The time of ``make check-library`` on eight cores by phase in ``reports/ci_sample.md``, and ``make bench`` in the corners step.
   * - 20. The sample reached 40 minutes before the paths and the studies. From measured parts, the sample at three corners with nand4_2's models at ss and ff comes to 41 to 44 minutes on two cores, and the studies need cells outside the sample.
     - low
     - The current-source models at ss and ff are built in the whole-library run only, and the studies run in CI at a fixed reduced set of points within 3 minutes.
     - The two-core CI time by phase in ``reports/ci_sample.md``, and again in every issue that adds runs.

Faults found in use
-------------------

Faults that were found in decks outside the project's own runs, after the reviews above.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - o311ai_1's C1 and B1 rising models gave no transient behind an inv_1 and a route, because an output resting at a rail had no DC path.
     - high
     - Every node of a model, input and output included, has the 1e15 ohm floor.
     - ``FittedModels.ModelDrivenByACellThroughARouteStarts``.
