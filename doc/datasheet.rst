======================================
VASHI 1.2 V charge-pump LDO for SKY130
======================================

1. Design
=========

VASHI is a hard-macro low-dropout regulator that holds 1.20 V from a 1.62 to 1.98 V rail at loads of 50 uA to
10 mA over -40 to 125 C, with 200 pF at its output. It supplies the retimer and DSP domain of an optical-link
transceiver, and a production tester checks it through a test mode that applies an on-chip load step and reads
back a settling count.

The pass device is a pfet_01v8, 7.5 mm wide at L = 0.18 um, whose gate (vg) is a high-impedance node. A cap_mim_m3_1
capacitor Cc of 151 pF couples the gate to the output, so a droop on vout is copied onto vg with the ratio eta =
Cc/(Cc+Cg) and the pass current rises within the load edge. Two pairs of auto-zeroed inverter comparators watch the
thresholds VrefH (1.21 V) and VrefL (1.19 V) of a 20 mV dead zone. Within each pair the two comparators are
interleaved on the clock, so one decided comparator is always live. A current-steering charge pump moves the gate
between comparator events. Its current follows the pass current through a replica of the pass device, about Ipass/20
down and Ipass/10 up, so that each event stays inside the dead zone at every load. With the replica at its full-load
gate level the drawn pump gives 55.2, 43.1 and 68.2 uA down and 45.1, 33.2 and 57.1 uA up at tt, ss_cold and ff_hot
(section 4). A start-up latch gives the full down current from enable until the output first reaches the dead zone,
and a start clamp holds the output near ground until the pass current is established. The loop is bang-bang, so its
stability is shown by settling in transient rather than by a loop-gain run.

.. code-block:: text

                     vin ──────────────────────────────────────┬───────────────────────┐
                                                               │                       │
     vref ─► ref_ladder ─► vref_hi ─► cmp_pair (hi) ─► above ──┐                       │
      1.25 V (res_high_po) vref_lo ─► cmp_pair (lo) ─► below ──┤                       │
                              ▲                                ▼                       ▼
     clk ──► phase_gen ─► az1 az2 live1 live2           charge_pump ──► vg ──► pass_stage ──► vout ─┬─ 200 pF, load
     en  ──► phase_gen, cmp_pair, charge_pump           (mirror bias,          (pfet + Cc)          │
                                                         replica, latch)                            │
     en ──────────────────────────────────────────────────────────────────► start_clamp ───────────┤
     step_ctrl (SystemVerilog): clk start below above ─► load_on ─► test_load (switched nfet) ──────┘

The core (``cmp_pair``, ``phase_gen`` and ``charge_pump``) is drawn and extracted. The ladder, pass stage, test
load and start clamp are schematic blocks with estimated wire loads.

2. Ports
========

The macro ``vashi_ldo`` has the ports below. Logic ports swing from vss to vin.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Description
   * - vin
     - supply
     - 1.62 to 1.98 V input rail
   * - vss
     - ground
     - ground
   * - vout
     - output
     - 1.20 V, 200 pF off-macro, 50 uA to 10 mA
   * - vref
     - input
     - 1.25 V bench reference, current in section 4
   * - clk
     - input
     - 10 MHz clock for the phases and the controller
   * - en
     - input
     - enable, active high
   * - load_on
     - input
     - test-load switch, driven by ``step_ctrl``
   * - above
     - output
     - vout above VrefH, to ``step_ctrl``
   * - below
     - output
     - vout below VrefL, to ``step_ctrl``

3. Operating conditions
=======================

Every figure in this datasheet holds for the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Range
     - Unit
   * - Input rail vin
     - 1.62 to 1.98
     - V
   * - Load current
     - 0.05 to 10
     - mA
   * - Output capacitor
     - 200
     - pF
   * - Junction temperature
     - -40 to 125
     - C
   * - Clock clk
     - 10
     - MHz
   * - Reference vref
     - 1.25, through 100 ohm
     - V

4. Electrical characteristics
=============================

The sign-off runs each row at the three corners below. The threshold-error row also runs 30 mismatch samples with
fixed seeds at each corner.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Corner
     - Process
     - vin (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ff_hot
     - ff
     - 1.98
     - 125
     - low

The table below gives every row of the specification and of the project, with its limit, its figure at each
corner and its status. The last column names the netlist and the run. The CI run of 5914b3c is one run of
``.ci/run`` on a clean clone of that commit, which took 2,936 s and gave SIGNOFF PASS for the three drawn blocks and
SIGNOFF OPEN for the whole macro, with every failing row listed in ``signoff/pending``. "Extracted core" means the
whole circuit with the three drawn blocks from their extracted layouts (capacitance only) and the other blocks from
their schematics. Note that signoff marks these mixed runs "on the schematic" in its own table. "Extracted layout"
means the drawn blocks alone. A threshold-error cell gives the mean less and plus three sigma over the 30 samples,
and a cell with several runs (enable phases) gives their range. A row that is not met stands in
``signoff/pending`` ("pending"), a stretch row gates nothing, and a row whose bench did not run in the named run is
shown as not run.

.. include:: datasheet/characteristics.rst

Each drawn block is also judged alone on its extracted layout in its own configuration. The table below gives
those rows.

.. include:: datasheet/blocks.rst

The row ``pump_up`` holds the up current to the plan's 50 uA within 35% at every corner. It was added after the
run above, so the table shows it as not run. In ``signoff run signoff/charge_pump.toml`` on commit 1e9bfeb
(extracted pump) it gave 45.1, 33.2 and 57.1 uA at tt, ss_cold and ff_hot, so ss_cold is 0.7 uA above its limit,
and ``pump_down`` repeated the figures above.

The benches of the macro also print the figures below, which no row bounds.

.. include:: datasheet/figures.rst

5. Test mode
============

The controller ``step_ctrl`` (``rtl/step_ctrl.sv``) runs the tester's step test. When ``start`` is asserted it
raises ``load_on`` at the next clk edge, which switches the 9.5 mA test load onto the output, and it counts clk
periods until the output re-enters the dead zone, seen as ``below`` falling after it rose. ``below`` passes a
two-flop synchroniser, and the count starts two periods late, so the count is the number of whole clock periods
from the edge of ``load_on`` to the fall of ``below``. The flag stays armed for a hold of eight periods after
re-entry, which covers the pump's overrun, and then ``load_on`` falls. ``done`` rises one period later, when the
flag is through its synchroniser. ``above`` sets the flag asynchronously while a test is armed, so a trip of the
upper comparator shorter than a clock period is still caught. The flag is frozen one period before ``load_on``
falls, so the overshoot of the release never sets it. The count saturates at 255 with ``overflow``.

A ``start`` during a running test clears the count and the flag and counts again from the restart, while ``load_on``
stays high, so no new load edge is applied. A restart during the settling counts the periods from the restart to the
fall of ``below``. A restart during the hold comes after ``below`` has already fallen, so the count then ends only
at the next rise and fall of ``below``, which is the next down event of the settled loop itself and measures no
settling. Such events are normally further apart than 255 periods, so the count then stops at 255 with ``overflow``
set, although the output never left the dead zone.

The controller has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 10 MHz clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - starts a test, and restarts one that is running
   * - above
     - input
     - upper comparator of the macro
   * - below
     - input
     - lower comparator of the macro
   * - load_on
     - output
     - test-load switch of the macro
   * - count[7:0]
     - output
     - whole clock periods from load_on's edge to re-entry into the dead zone
   * - overflow
     - output
     - the count reached 255 before ``below`` rose and fell after the (re)start
   * - flag
     - output
     - the upper comparator tripped during the test
   * - done
     - output
     - count, overflow and flag are final

A count of N means that the output was back above VrefL between N and N + 1 clock periods after the load edge.
The testmode bench of the CI run of 5914b3c read 5, 6 and 5 at tt, ss_cold and ff_hot, with the flag clear. The
row ``test_count`` compares the count with the recovery measured on the transistors in the same run.

6. Typical curves
=================

All curves come from the sign-off's own runs and are drawn by ``doc/datasheet.py``, which also writes the tables
of section 4 and the model's figures in section 7. The curves come from the CI run of 5914b3c on the extracted core,
except the model's, which come from the runs of section 7 with the model fitted at each corner.

.. figure:: datasheet/load_step.png

   Output after a 0.5 to 10 mA load step and its release, 10 ns edges, at the three corners. The grey band is the
   dead zone.

.. figure:: datasheet/startup.png

   Start-up from enable at 0.5 us with a 0.5 mA load, at the three corners.

.. figure:: datasheet/static_output.png

   Mean static output against load, averaged over 3 us at each load, at the three corners.

.. figure:: datasheet/thresholds.png

   Threshold error of comparators a and b of the upper pair after auto-zero, for each of the 30 mismatch samples at
   each corner, on the extracted pair with the extracted phase generator.

.. figure:: datasheet/model.png

   Output after the 0.5 to 10 mA step and the release from the model bench at each corner, transistors (solid,
   extracted core) and the real-number model fitted at the same corner (dashed).

.. figure:: layout/cmp_pair.png

   Drawn comparator pair, 976 um2. The two comparators are mirrored about a common axis.

.. figure:: layout/phase_gen.png

   Drawn phase generator, 1,335 um2.

.. figure:: layout/charge_pump.png

   Drawn charge pump, 8,069 um2, with its mirror arrays interdigitated between dummies.

7. Behavioural model
====================

The real-number model ``model/vashi_model.sv`` runs in Icarus Verilog beside the controller, with a fixed step of
0.1 ns. The pass current is an EKV curve fitted to DC runs of the pass stage at five drain voltages. The output and
the floating gate are integrated by charge balance over C_L, Cc and Cg. The comparators switch at the fitted trip
points after their decision delays, and each is masked for its own phase. The pump's currents follow the replica
through fitted ratios, limits and floors, and the test load has its fitted current and edge.

The model also holds both halves of the transient assist. Each half is a continuous-time element on vout with one
threshold. Past it, the half drives one current into vout and one into vg, each proportional to the overdrive after
a soft onset and bent smoothly into its own limit. Both currents follow these static curves after a delay, rising
by at most their limit in one rise time and falling at once, which stand for the detector and its drivers. The droop half acts below its threshold, sourcing
into vout and sinking from vg. The release half acts above its threshold, shunting vout and sourcing into vg. Both
are held off while en is low and while the start-up latch is set, as in the block.

The model bench (``model/bench.py``) fits these parameters at each corner from short runs of the blocks, with the
drawn blocks from their extracted layouts. The pump is fitted on a staircase of held gate levels from 10 uA to
10 mA of pass current, which dwells 500 to 800 ns at the levels below 0.35 mA because the replica mirror settles
slowly there, and the fit weighs each level by its relative error down to 0.5 uA. The assist is fitted from a DC
sweep of vout from 0.9 to 1.5 V with the block biased from the pump's nbias and fed by the ladder's taps, as in the
macro, and with vg held midway between its light-load and full-load levels of the coupling run. The droop half is
fitted on the points below 1.2 V and the release half on those above, each to within a few percent of its largest
current. The same deck then drives vout through a droop to 1.02 V and an overshoot to 1.375 V, with the slopes of a
load step and its release, and each half's delay and rise time are fitted to its currents through its own edge.
This form only approximates the block's answer to a fast edge, so the bench prints the error of each timing fit.

The bench then runs the model and a transistor run of its own of the whole circuit with the same load: a 0.5 to
10 mA step and, 0.8 us later, a release to 50 uA. The model starts from enable at 0.5 us and steps at 6.0 us. The
transistor run starts from an operating point with vout and vg held at their settled 0.5 mA levels (vg from the
fitted pass curve) and steps at 1 us, which saves its 5 us start-up. Both are measured from their load edges. The
figures below come from that bench. Two figures are compared with the transistors. The row ``model_undershoot``
bounds the model's undershoot less the transistors' within 25 mV at every corner. The margin below VrefH 3 us after
the release is printed for both, and no row bounds it. The row ``model_coupling`` holds the coupling ratio that the
bench fits from its own coupling run to at least 0.85, so a slip in Cc reaches a figure of the model itself. The
typical parameters used by the controller's bench are committed in ``model/params/tt/vashi_params.svh`` and are
written by ``make model-params``.

.. include:: datasheet/model.rst

The table above and the model's figure in section 6 come from ``signoff sim`` runs of the model bench of commit
fbdedb5, one at each corner. The transistor runs hold the drawn blocks from their extracted layouts and the other
blocks, the transient assist among them, from their schematics. The model's undershoot was 7.4, 8.7 and 7.7 mV
below the transistors' at tt, ss_cold and ff_hot. After the release the model peaked at 1.462, 1.416 and 1.513 V
against the transistors' 1.451, 1.414 and 1.498 V. The droop half's timing fits its block's currents with an rms
error of 5.7, 6.9 and 6.6% of their peak at tt, ss_cold and ff_hot, and the release half's with 20.3, 22.0 and
17.6%, because the block's shunt stays on for tens of ns after the output has fallen below its threshold. The
forms tried for the timing are described in the failure note "Timing of the assist in the model".

The records that are too long for CI (ripple over 5 ms at each static load, a spectrum at 50 uA and a supply sweep
over 5 ms) are in ``doc/model-records.rst``. They were run before the model held the assist, with the typical
parameters of that time, and have not been run on the present model.

8. Limits not met
=================

Three rows are unmet. Each stands in ``signoff/pending`` with its reason.

**Undershoot at ff_hot.** The undershoot for the 0.5 to 10 mA step is 241.5 mV at ff_hot against 200 mV (194.9 mV
at tt and 156.4 mV at ss_cold). With the gate floating, the undershoot is close to dVg/(eta + s), where dVg is the
gate swing from 0.5 to 10 mA and s the drain-voltage term of the pass device. The kit's pfet_01v8 swings 160 to
200 mV per decade at the current densities of a pass device at 125 C, so dVg is about 247 mV nearly independent of
the width, and 200 mV would need eta of about 1.16, which no coupling capacitor gives. Three sizings of the pass
device and Cc were simulated, with the ff_hot undershoot below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Pass device and Cc
     - Undershoot tt / ss_cold / ff_hot (mV)
     - Pump charge at 60 uA (ns)
   * - L = 0.18 um, 15 mm, 151 pF
     - 200.7 / 157.1 / 251.7
     - 609
   * - L = 0.18 um, 7.5 mm, 151 pF (built)
     - 194.9 / 154.4 / 246.8
     - 595
   * - L = 0.3 um, 20 mm, 303 pF
     - 196.1 / 158.0 / 225.8
     - 1038

These were pass-stage runs outside CI (schematic, gate floating from its 0.5 mA operating point). The lever left is
an extra gate charge of about 7 pC within the first 20 ns of the droop, which changes the architecture.

**Release to the minimum load.** After a release from 10 mA to 50 uA the output is still 168 to 200 mV above VrefH 3
us later (release bench, CI run of 5914b3c), because with the pass device carrying only the load the output can only
fall at about I_up/Cc. The up current cannot simply be raised, because by charge balance an up current of I_L
Cc/(C_L + Cc), about 21 uA at 50 uA, already turns the pass device off. Two switched boosts of the up current were
simulated and removed, because the output then fell through the dead zone. A tapered up current is needed.

**Reference tap deviation.** The taps move by 8.0 to 13.6 mV through the step and release against the project's 2
mV, because the comparators' input capacitors draw about 1 uA from each tap while the output is far off, through the
ladder's Thevenin resistance of 17 kohm at vref_hi and 25 kohm at vref_lo. The thresholds move with them, which the
step's figures above already contain.

Two budgets of the plan are also exceeded by the extracted phase generator in the phases bench of the CI run of
5914b3c: its auto-zero pulse is 14.0 to 26.4 ns against 15 to 20 ns, and it draws 13.2 uA at ff_hot against
8 uA. The hold bench runs without mismatch samples.

9. Estimates
============

ngspice has no periodic noise analysis, so the noise of this clocked loop is not simulated. The figures below are
estimates from ``.noise`` runs of the noise bench (``benches/noise.sp``, ``signoff sim`` of commit 0a3132b at the
three corners outside CI, schematic), integrated from 10 Hz to 100 kHz. They are the noise that the ladder lays on
the upper threshold and the noise that the pass stage adds at 0.5 mA while its gate floats. Both are far below the
20 mV dead zone, so the output's spectrum is set by the loop's own pump events.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Estimate (uV rms, 10 Hz to 100 kHz)
     - tt
     - ss_cold
     - ff_hot
   * - Upper threshold tap
     - 5.6
     - 5.1
     - 6.3
   * - Pass stage output, gate floating, 0.5 mA
     - 0.84
     - 0.73
     - 0.91

At 10 mA the pump runs at its limits and adds about 100 uA of ground current, which no row bounds and which was not
simulated as a separate figure.
