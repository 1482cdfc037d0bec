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

Runs of nand4_2 made for the plan showed that one current source per arc misses the far inputs of a stack, so the plan took two forms, single source and chain. One reviewer who had only the requirements and the changed plan reviewed the change, working cases through the plan's figures and short ngspice runs of its own. The table holds the findings that the single-source step covers. Findings on the chain form (the subthreshold term that put the inner nodes 0.4 V low, and the form rule that sent nand4_2 D falling to the single source) are covered by the chain step.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The figures for the single source (inv_1 and nand4_2 A, 30 of 30) came from a law with a current-limit factor that the plan did not contain. Without it nand4_2 A met 29 of 30 on delay and 23 of 30 on slew (6.1%), and with it the fitted n is 6.5 at A against a device n near 1, so a hand check or fault on that n would mean nothing.
     - high
     - The single source carries the limit factor in both networks. The n of the hand check, the study and the fault is the device law's, fitted to in-place sweeps of each device group.
     - ``HandCheck.FittedNAgreesWithTheTwoPointExtraction`` (hd NMOS 1.18 against 1.07, PMOS 1.34 against 1.32), and playback of inv_1, nand4_2 A and buf_8 on 20 unseen points each, every point within the bound (``reports/tt_csm.md``).
   * - The unbounded per-position compound fit ran away at nand4_2 D (n = 3.77, VD0 = 9.34 V, lambda = -0.385), because the stack current rises only from 157 to 189 uA between Vgs = 1.3 and 1.8 V.
     - medium
     - The compound fit is bounded (0.01 V <= VD0 <= VDD, lambda >= 0, n from 0.8 to 12) and written with its worst error. The study reads delays and device n, and the compound figures only with their errors.
     - ``Fit.BoundedParametersStayInTheirRange``, and the compound table of ``reports/tt_csm.md``, where C and D sit at the lower bound of n with worst errors of 18.8% and 27.5%.
   * - Playback run one process a point at a 1 ps step would take about 29 minutes on two cores for the whole tt set, which with characterisation and signoff breaks the 45 minutes of CI.
     - medium
     - Playback runs in ``.control`` loops, four loads a deck, at the table step rule, and the netlist decks are cached. CI time is measured on two cores with the first cells.
     - The CI time and the playback's share on two cores in ``reports/tt_csm.md``, and ``make bench``.
