=====================
VASHI design review
=====================

The plan was reviewed before design work by reviewers who had only the specification and the plan. They worked
concrete cases by hand and reported faults that they could show. The plan was fixed for each, and the table below
names the bench figure or test that now covers it. Figures are in the datasheet's tables.

1. Findings on the plan
=======================

The first review found ten faults. Severity is that of the failing case before the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 31 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A fixed 40 uA pump at 50 uA load overruns the dead zone after every event and settles into a limit cycle of
       66 to 121 mV peak-to-peak.
     - serious
     - The pump current follows the pass current through a replica on vg (about Ipass/10, limited to 60 uA down and
       48 uA up, floor about 1 uA), with a start-up latch.
     - ``static`` bench: ``ripple_50u_mv``, ``ripple_100u_mv``, ``ripple_200u_mv`` at every corner (row ``ripple``).
   * - 2
     - A comparator unmasked half a gap after its auto-zero is still undecided, fires false pump pulses, parks the
       output at VrefH and sets the test flag.
     - serious
     - Short auto-zero pulses at the start of each phase, each comparator masked for its whole phase, later inverters
       held inactive during auto-zero, decision within 20 ns.
     - ``hold`` bench: one pair of each polarity with ``phase_gen``, input 10 mV inside and outside each threshold,
       ``false_pulses`` at every corner (project row ``hold_pulses``).
   * - 3
     - The gate swing at ff_hot with the MIM at its low corner gives 200 to 211 mV of undershoot.
     - serious
     - Pass device sized for an inversion coefficient of at most 0.7 at ff_hot, Cc of 151 pF for eta of at least
       0.90.
     - ``coupling`` bench (row ``coupling``); ``step`` bench prints ``dvg_mv`` and ``eta`` beside ``undershoot_mv``.
   * - 4
     - The release from 10 to 0.5 mA returns on 9 to 15 uA of Iup and is still 35 to 73 mV off when the settling window
       opens.
     - serious
     - Iup follows the pass current up to 50 uA.
     - ``step`` bench: ``release_recovery_ns`` beside ``settled_pp_mv`` (row ``settling``).
   * - 5
     - A two-flop synchroniser misses a 40 to 60 ns trip of ``above`` about 60% of the time.
     - serious
     - ``above`` sets the flag asynchronously, ``start`` clears it, and the flag is synchronised afterwards.
     - ``tests/test_step_ctrl.py``: pulses of 10, 30 and 60 ns at ten offsets within the clock period.
   * - 6
     - The pump's overrun after re-entry at ff_hot is 22 mV and crosses the dead zone.
     - moderate
     - The overrun criterion with the larger Cc and a 20 ns decision.
     - ``step`` bench prints ``reentry_margin_mv`` at every corner. No row bounds it.
   * - 7
     - The threshold-error budget of 3 + 7 mV gave 10.7 mV for the worse of two comparators, and was run at tt only.
     - moderate
     - 4 mV systematic and 3 mV random for each comparator; 30 samples at all three corners.
     - ``offset`` bench (row ``threshold_error``).
   * - 8
     - The ladder and the pump reference load vref beyond its port limit.
     - moderate
     - The vref port allows 12 uA and the taps are budgeted at 2.5 mV.
     - ``static`` and ``quiescent`` benches print ``i_vref_ua``. No row bounds it.
   * - 9
     - A plain bench current source drags vout below ground before enable, and slow start-up leaves the step bench
       measuring an unsettled output at ss_cold.
     - moderate
     - Bench loads are B-sources with compliance, the step is at 9 us and the static loads start at 7 us.
     - ``step`` bench prints ``startup_us`` (row ``startup``); ``measure/step.py`` fails when the output left the
       static band in the microsecond before a measuring window.
   * - 10
     - At 50 uA and ff_hot the gate must sit about 0.1 V below vin, outside an up pump that stops at vin - 0.2 V.
     - moderate
     - The up pump pulls vg to within 50 mV of vin.
     - ``static`` bench prints ``vg_50u_v`` at every corner. No row bounds it.

2. Findings of the second review
================================

A second reading of the plan and the specification found two more cases. Both held for the plan and are fixed in
the first circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 31 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The test's own release of the load lifts the output by about dVg/eta, far above VrefH, so ``above`` sets the
       flag after every test and the tester reads 1 on good parts.
     - serious
     - ``step_ctrl`` keeps ``load_on`` asserted for 8 cycles after re-entry, freezes the flag a whole cycle before
       ``load_on`` falls, and only then releases the load.
     - ``tests/test_step_ctrl.py`` (both flag values, flag not armed on the releasing edge) and the co-simulation
       smoke test in ``tests/test_cosim.py``.
   * - 12
     - An enable 12 ns before the end of phi1 lets comparator B raise ``below`` while comparator A is still
       auto-zeroing. The brief fall of ``below`` that follows clears the start-up latch while the pass device is
       off, and start-up on the 1 uA pump floor takes about 80 us.
     - serious
     - ``phase_gen`` synchronises ``en`` so that the phases start a whole clock period after it. The comparator
       outputs stay inactive until both comparators have passed three whole masked phases, and then open together.
       The latch clears on the first fall of ``dn`` or the first rise of ``up``.
     - ``enable`` bench at eight phases of ``en`` across one clock period, at every corner (project row
       ``enable_phase``).

3. Findings on the first cut
============================

The landed first cut was read as a designer reads it, with its waveforms, a mismatch sample opened at its inner
nodes and a profile of every bench. The table gives each finding, its repair and the row that now covers it. A
row listed in ``signoff/pending`` is not met yet, and its reason is given there.

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 31 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - At ss_cold the comparators' complementary reset switch is off (pfet) or below threshold (nfet) near 0.7 V,
       so a +2 sigma draw leaves out1 60 to 225 mV from gate and the decisions alternate.
     - serious
     - An nfet_01v8_lvt reset switch with a half-width dummy (``doc/failures/comparator-alternating.rst``).
     - ``offset`` bench prints ``residual_a_mv`` and ``residual_b_mv`` (row ``threshold_error``, 30 samples at three
       corners, and row ``threshold_error`` of ``signoff/cmp_pair.toml`` on the extracted pair).
   * - 14
     - Limit cycle of 29 mV peak-to-peak at ff_hot and 500 uA, which a looser solver tolerance changes to 8.8 mV.
     - serious
     - The down pump runs at Ipass/20 below its limit, the up pump at Ipass/10 (``doc/failures/ripple-ff-hot.rst``).
     - Project row ``ripple_margin`` (at most 20 mV at every load and corner); row ``settling``.
   * - 15
     - The first fall of vg couples through Cc into the unpowered output, which reaches -0.19 V at tt and -0.32 V at
       ss_cold.
     - moderate
     - ``start_clamp`` holds vout while en is asserted and vout is below one nfet threshold
       (``doc/failures/startup-below-ground.rst``).
     - Project rows ``startup_floor`` (step bench) and ``startup_floor_phase`` (enable bench, eight phases).
   * - 16
     - A release from 10 mA to 50 uA returns to the dead zone at I_up/Cc, 24 to 48 mV/us.
     - serious
     - Not repaired. Two switched boosts were tried and removed (``doc/failures/release-minimum-load.rst``).
     - ``release`` bench, project row ``release_minimum_load``.
   * - 17
     - vref_hi and vref_lo move by up to 12 mV while the comparators' input capacitors switch between the tap and a
       far-off output.
     - moderate
     - Not repaired (``doc/failures/tap-kick.rst``).
     - ``step`` bench, project row ``tap_deviation`` (at most 2 mV).
   * - 18
     - CI took 88 minutes of its 120.
     - serious
     - Shorter step and test-mode windows, and the release bench's row ahead of the long enable runs.
     - The wall time of each CI run (3,289 s on a clean clone of commit 796bf7c).
   * - 19
     - The ff_hot undershoot of 239 mV misses its binding row. The kit pfet's slope at pass-device densities gives a
       gate swing of about 247 mV for any width up to 30 mm.
     - serious
     - Not repaired. Three sizings are recorded in ``doc/failures/pass-gate-swing.rst``.
     - Row ``undershoot``.

4. Findings on the built specification and the transient assists
=================================================================

The built design was read again with its netlists, layout scripts, extracted netlists and waveforms, and the model
was run on cases it was not fitted to. Section 9 of the plan (the transient assists) was read before it was built.
The table gives each finding with the test or run that now covers it. Rows that stand in ``signoff/pending`` are not
met, and their reasons are given there.

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 31 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - A change of the save list alone moved the ff_hot undershoot from 241.5 to 246.0 mV, because the bang-bang
       trajectory depends on where the step lands in the clock period.
     - serious
     - The step bench applies its step and release at four phases a quarter period apart in one run, and each
       figure is the worst of the four.
     - ``step`` bench, which prints each phase's figures; rows ``undershoot``, ``recovery``, ``overrun_margin``;
       ``tests/test_step.py``.
   * - 21
     - The comparator benches fed the pairs an ideal 1 uA, while the pump's reference gives 0.71, 0.90 and 1.12 uA
       a unit at ss_cold, tt and ff_hot. The up current had no row.
     - serious
     - The comparator rig biases the pairs from a copy of the pump's reference chain. The datasheet gives the
       pump's measured currents.
     - ``offset`` and ``hold`` benches (``benches/comparator_rig.inc``); row ``pump_up`` of
       ``signoff/charge_pump.toml``.
   * - 22
     - The release note gave 38 uA as the up current that turns the pass device off at 50 uA. Charge balance with
       the gate floating gives I_L Cc/(C_L + Cc), about 21 uA.
     - moderate
     - ``doc/failures/release-minimum-load.rst`` corrected. The release half of the assist follows from the bound.
     - ``matrix`` bench, rows ``release_minimum_load`` and ``release_minimum_load_crossing``.
   * - 23
     - The model's 40 us records held no pump event, so their 0.31 mV ripple was gate leakage over Cc.
     - serious
     - Records of 5 ms (``make model-records``) that fail with fewer than two pump events and drop spectral lines
       below 3/T; light-load points in the pump fit; the release margin 3 us after a release to 50 uA printed
       beside the transistors' figure.
     - ``model`` bench; record tests of ``tests/test_model_fit.py``.
   * - 24
     - The coupling fault made the model bench fail outright, which counts as no catch.
     - moderate
     - A row on the fitted coupling ratio, with the bench still printing its figures under the fault.
     - Row ``model_coupling`` (at least 0.85), failed by the fault ``coupling_cap_multiplier_model``.
   * - 25
     - A vg sink alone regenerates when its transconductance exceeds the pass device's gm, for example at a step
       from 50 uA to 0.5 mA at ff_hot.
     - serious
     - The droop half is a source from vin into vout with a matched vg sink.
     - ``matrix`` bench, row ``matrix_crossings`` (at most one dead-zone crossing after any edge).
   * - 26
     - The droop budget was inconsistent: about 7.8 pC arrives by the minimum at 20 mS, a small driver gate cannot
       slew in 3 ns on a few uA, and a pre-biased sink leaks.
     - serious
     - The budget is set at ff_hot from the charge that the undershoot needs, with the leakage into vg printed.
     - ``step`` bench prints the droop charge before the minimum; ``assist`` bench, row ``assist_leakage``.
   * - 27
     - A vg source alone returns a release no faster than I_L/(C_L + Cc), 2.1 us at tt and 2.7 us at ff_hot at zero
       margin, and one near gm rings through the zone.
     - serious
     - The release half is a shunt on vout with a matched vg source, so C_L discharges while vg holds still.
     - ``matrix`` bench at every corner (rows ``release_minimum_load``, ``release_overshoot``, ``matrix_crossings``)
       and its start-up from enable at 50 uA.
   * - 28
     - A threshold 10 mV outside the zone lets the droop half act on every down event, because the output already
       reaches about 1.167 V in steady state.
     - serious
     - Each threshold is bounded against the steady-state extremes (1.167 V and 1.233 V) with 5 mV at 3 sigma.
     - ``assist`` bench, rows ``assist_margin_droop``, ``assist_margin_release`` and their mismatch rows (30
       samples a corner); ``static`` bench, row ``assist_quiet``.
   * - 29
     - Dead-zone settings of 10 and 40 mV fail other rows.
     - moderate
     - The programmable zone is planned at 15, 20 and 30 mV with the pump's limits scaled.
     - Not built. The programmable zone is later work and stands in ``signoff/pending``.
   * - 30
     - At ss_cold, with the output resting 5 to 6 mV inside vref_lo, ``below`` gave 1 to 2 ns pulses at phase edges,
       which can end a test-mode count.
     - serious
     - Each comparator output has its own second stage, held at its inactive level through auto-zero
       (``doc/failures/comparator-false-pulse.rst``). A starved comparator then shows ``below`` low until it
       decides, which cleared the start-up latch at ss_cold, so the pump's requests wait for the comparator bias
       (``bias_ready``, ``doc/failures/startup-latch-cleared.rst``).
     - ``hold`` bench with the corner-true bias at every corner, row ``hold_pulses`` (pulses of any width on both
       outputs); ``enable`` bench at eight phases (rows ``enable_phase``, ``startup_floor_phase``) and ``static``
       bench at every corner.
   * - 31
     - The documents gave the undershoot miss at ff_hot alone, though it fails at 125 C at every process, and
       test-mode counts from before the assist.
     - moderate
     - Documents corrected.
     - Not in CI: the step bench runs at the signed-off corners alone.

The same reading asked for the repairs below, which the table above does not hold. Each is listed with the test or
run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Repair
     - Test or run
   * - The README opens with its table of results, written by ``doc/datasheet.py`` from the same run as the
       datasheet.
     - ``tests/test_datasheet.py``; ``make datasheet`` on the CI run folders.
   * - The step bench prints the overrun past the far threshold after each return.
     - ``step`` bench, row ``overrun_margin``.
   * - Garbled-input cases with the right header and one bad row, asserting on the message; known-answer tests of
       ``fit.phase_timing``, ``decision_delays``, ``threshold``, ``return_delay``, ``bench.step_figures`` and the
       record measures; ``fit.read_columns`` removed.
     - ``tests/test_model_fit.py`` and the ``*_bad_row`` cases in ``tests/cases/``.
   * - signoff labels the rows of ``signoff/vashi.toml`` as schematic figures, although the core is extracted.
     - Pending row ``netlist_label`` (a sign-off tool item); the netlist column of the datasheet stands in.
   * - The tap resistances in ``doc/failures/tap-kick.rst``, recovery measured against each tap's rest level, the
       subtraction pair of the pump placed adjacent, the model's auto-zero terms removed, the restart count in the
       datasheet and the abc comment in ``flow/config.mk``.
     - ``step`` bench (row ``tap_deviation``); ``signoff/charge_pump.toml`` (DRC, LVS, extracted rows); model bench;
       ``tests/test_step.py``.
