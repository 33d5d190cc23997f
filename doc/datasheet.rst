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
     above, below, nbias ─► bias_ready ─► up, dn to charge_pump (held in the start-up direction until the bias is up)
     vout, vref_droop, vref_rise ─► transient_assist ─► vg (droop sink, release source), vout (source, shunt)

The core (``cmp_pair``, ``phase_gen`` and ``charge_pump``) is drawn and extracted. The ladder, pass stage, test
load, start clamp and transient assist are schematic blocks with estimated wire loads.

1.1 Transient assist
--------------------

The block ``transient_assist`` sits beside the pump and adds two continuous-time paths to the clocked loop, because
the clocked loop decides 25 to 75 ns after a load edge. Each half compares vout with its own ladder tap in an nfet
pair and acts only past its threshold, with an output that grows with the overdrive. The taps drive only gates, so
they take no kick from the comparators. Both halves are held off while ``en`` is low and while the pump's start-up
latch is set. The block has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Description
   * - vout
     - inout
     - output sensed by both pairs, fed by the droop source and drawn by the release shunt
   * - vg
     - inout
     - pass gate, drawn by the droop sink and fed by the release source
   * - vref_droop
     - input
     - ladder unit 116, about 1.16 V
   * - vref_rise
     - input
     - ladder unit 124, about 1.24 V
   * - nbias
     - input
     - the pump's bias, one unit of about 0.9 uA at typical
   * - en, start
     - input
     - enable and the pump's start-up latch
   * - vin, vss
     - supply
     - rail and ground

The droop half is a source from vin into vout with a sink from vg of about half its current. A sink alone would draw
most of its charge through Cc from the output and lower it further. With the source beside it the output receives
that charge back, so the half cannot regenerate at light load. Its pair is 20 um against 14 um on the vout side,
which places the threshold 9 to 23 mV below vref_droop. Its mirror loads are 2 um by 1 um, short enough for the
detector to follow a 10 ns droop. Loads of 0.5 um put the mirror ratio near 3.6 instead of 2 through their drain
voltage, and longer loads answer several nanoseconds later.

The release half is a shunt from vout to ground with a source into vg of 0.4 of its current. This is close to
Cc/(C_L+Cc), so vg holds still while C_L discharges, and the pass device keeps the load current when the shunt
stops. Its loads are 4 um long for matching, as this half need not be fast.

The table below gives the figures of ``signoff sim`` of the assist bench, which holds the block alone on a forced
output with its bias from the extracted pump and its taps from the ladder (schematic). A threshold is the output at
which the sink or the shunt carries 5 uA, and its margin is counted from the steady-state extremes of 1.167 and
1.233 V. The droop charge is the sink's charge from vg during a forced dip from 1.2 to 0.975 V in 13 ns, up to its
minimum. The mismatch rows give the mean less three sigma over 30 samples.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Idle supply current (uA)
     - 7.93
     - 7.27
     - 12.92
     - at most 10 at tt
   * - Leakage into or out of vg (uA)
     - 0.000005
     - 0.000009
     - 0.048
     - at most 1
   * - Droop threshold (mV)
     - 1138.0
     - 1136.5
     - 1150.2
     -
   * - Droop margin (mV)
     - 29.1
     - 30.5
     - 16.8
     - at least 5
   * - Droop margin, mismatch (mV)
     - -25.6
     - -24.2
     - -34.2
     - at least 5
   * - Release threshold (mV)
     - 1253.4
     - 1253.1
     - 1253.6
     -
   * - Release margin (mV)
     - 20.4
     - 20.1
     - 20.6
     - at least 5
   * - Release margin, mismatch (mV)
     - 7.1
     - 7.1
     - 7.2
     - at least 5
   * - Droop charge (pC)
     - 0.84
     - 1.49
     - 1.41
     -

The droop margin at three sigma fails at ff_hot. Two of its 30 samples lie 40 to 70 mV below the mean, most likely
where the small diode and the pull-ups of the output mirrors leave a low gain past the detector's trip, and three
lie above 1.167 V, where the half would act in steady state. At tt and ss_cold the droop figures are over 28
samples, because in two samples at each corner the sink never reached 5 uA in the sweep (down to 0.9 V at tt and
1.06 V at ss_cold), so the bench voids both mismatch rows there. The rows stand in ``signoff/pending``.

In the full circuit the assist gives the load-step figures below, from ``signoff sim`` of the step and step-matrix
benches on the extracted core (worst of four clock phases for the step). Without the assist the step bench gave
241.5 mV at ff_hot. Every run holds the assist as built. Note that the ss_cold step run and the tt and ss_cold
matrix runs also hold the block ``bias_ready`` of commit b057079, and the other runs were made on the netlist before
it.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Undershoot, 0.5 to 10 mA (mV)
     - 190.1
     - 156.5
     - 224.0
     - at most 200
   * - Recovery (ns)
     - 177.0
     - 248.9
     - 82.8
     - at most 1000
   * - Charge from vg before the minimum (pC)
     - 0.03
     - 0.00
     - 0.59
     -
   * - Peak droop sink (mA)
     - 1.64
     - 1.28
     - 2.15
     -
   * - Overshoot, 10 mA to 50 uA (mV)
     - 258.1
     - 217.0
     - 298.7
     - at most 250
   * - Margin to VrefH 3 us after that release (mV)
     - 8.5
     - -17.6
     - 15.4
     - at least 0
   * - Dead-zone crossings after any edge
     - 0
     - 1
     - 0
     - at most 1

The droop half puts almost all of its charge on vg after the minimum, because its detector takes 6 to 9 ns to
answer, so it shortens the recovery far more than the undershoot. The undershoot row, which fails at 125 C with
every process and not at ff_hot alone, and the overshoot row are not met (section 8).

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
     - enable, active high; must rise only once vin is in range and stay low until vout has discharged
       (section 3)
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

The figures are taken at the corners of section 4, which lie within the conditions below.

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

``en`` must rise only after vin is within its range, and it must stay low until the output has discharged. An
enable during the rail's rise, or onto a charged output, overshoots the dead zone before the output settles. In
runs outside CI of the whole circuit with the extracted core, ``en`` tied to vin on a rail that rose in 10 ns let
the output run up to about 1.4 V at typical and about 1.9 V with fast transistors at 125 C. An enable 0.2 to 1 us
after a power-down at 50 uA, with the output still near 1.2 V, overshot to 1.28 to 1.41 V and stayed above 1.23 V
for 1.4 to 3.4 us, and with slow transistors at -40 C the output was not back in the dead zone 4 us after a 1 us
power-down.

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

The table below gives every row of the specification and of the project, with its limit, its figure at each corner
and its status. The last column names the netlist and the run. The CI run of a6e3160 is one run of ``.ci/run`` on a
clean clone of that commit, which took 61 min on 8 cores, and every row that it did not meet or did not run stands
in ``signoff/pending``. "Extracted core" means the whole circuit with the three drawn blocks from their extracted
layouts (capacitance only) and the other blocks from their schematics. Note that signoff marks these mixed runs "on
the schematic" in its own table. "Extracted layout" means the drawn blocks alone. A threshold-error cell gives the
mean less and plus three sigma over the 30 samples, and a cell with several runs (enable phases) gives their range.
A row that is not met stands in ``signoff/pending`` ("pending"), a stretch row gates nothing, and a row whose bench
did not run in the named run is shown as not run.

.. include:: datasheet/characteristics.rst

Each drawn block is also judged alone on its extracted layout in its own configuration. The table below gives
those rows.

.. include:: datasheet/blocks.rst

The row ``pump_up`` holds the up current to the plan's 50 uA within 35% at every corner. At ss_cold its 33.25 uA
is 0.75 uA above the lower limit.

The benches of the macro also print the figures below, which no row bounds.

.. include:: datasheet/figures.rst

5. Test mode
============

The controller ``step_ctrl`` (``rtl/step_ctrl.sv``) runs the tester's step test. When ``start`` is high at a
rising clk edge it raises ``load_on`` at that edge, which switches the test load onto the output, and it counts clk
periods until the output re-enters the dead zone, seen as ``below`` falling after it rose. The test load is about
9.5 mA at typical. It is higher with fast transistors, most at -40 C, where the test load and a 0.5 mA base
together pass the 10 mA of the specification, and lower with slow transistors at 125 C. ``below`` passes a
two-flop synchroniser, and the count starts two periods late, so the count is the number of whole clock periods
from the edge of ``load_on`` to the fall of ``below``. The flag stays armed for a hold of eight periods after
re-entry, which covers the pump's overrun, and then ``load_on`` falls. ``done`` rises one period later, when the
flag is through its synchroniser. ``above`` sets the flag asynchronously while a test is armed, so a trip of the
upper comparator shorter than a clock period is still caught. The flag is frozen one period before ``load_on``
falls, so the overshoot of the release never sets it. The count saturates at 255 with ``overflow``.

``start`` must be high at exactly one rising edge of clk. The controller restarts the test at every clk edge at
which ``start`` is high, so a ``start`` held high as a level restarts it at each edge, and ``done`` never rises
while the level is held. A ``start`` during a running test clears the count and the flag and counts again from the
restart, while ``load_on`` stays high, so no new load edge is applied. A restart during the settling counts the
periods from the restart to the fall of ``below``. A restart during the hold comes after ``below`` has already
fallen, so the count then ends only at the next rise and fall of ``below``, which is the next down event of the
settled loop itself and measures no settling. Such events are normally further apart than 255 periods, so the count
then stops at 255 with ``overflow`` set, although the output never left the dead zone.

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
     - starts a test, and restarts one that is running; high at exactly one rising edge of clk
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
     - whole clock periods from load_on's edge to the fall of ``below``
   * - overflow
     - output
     - the count reached 255 before ``below`` rose and fell after the (re)start
   * - flag
     - output
     - the upper comparator tripped during the test
   * - done
     - output
     - count, overflow and flag are final

A count of N means that ``below`` fell between N and N + 1 clock periods after the load edge. The output re-entered
the dead zone up to one period earlier. A fall of ``below`` before the first clk edge after the load edge is never
sampled, and the count then reads 255 with ``overflow``.

The testmode bench of the CI run of a6e3160 read 2, 2 and 1 at tt, ss_cold and ff_hot, for recoveries of 166.5,
258 and 78.2 ns measured on the transistors, with the flag clear. Another run outside CI of the same logic with
the transistors read 2, 3 and 1. The row ``test_count`` compares the count with the recovery measured on
the transistors in the same run. The test runs on the bench's 0.5 mA base load, and the counts and the clear flag
above hold on it. On a light load the recovery can trip the upper comparator and set the flag at slow and cold
corners: in a run outside CI on 50 uA with slow transistors at 1.62 V and -40 C it overshot VrefH by about 17 mV
while the test was armed, and the flag was set on a part without a fault.

6. Typical curves
=================

All curves come from the sign-off's own runs and are drawn by ``doc/datasheet.py``, which also writes the tables
of section 4 and the model's figures in section 7. The curves come from the CI run of a6e3160, those of the
transistors on the extracted core and the model's from that run's model bench with the model fitted at each corner.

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

   Drawn comparator pair, 1,249 um2. The two comparators are mirrored about a common axis.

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

Seven rows are unmet. Each stands in ``signoff/pending`` with its reason.

**Undershoot at 125 C.** The undershoot for the 0.5 to 10 mA step is 224.0 mV at ff_hot against 200 mV (190.1 mV
at tt and 156.5 mV at ss_cold), the worst of four clock phases in ``signoff sim`` of the step bench with the
transient assist (section 1.1). Without the assist it was 241.5 mV. With the gate floating, the undershoot is close
to dVg/(eta + s), where dVg is the gate swing from 0.5 to 10 mA and s the drain-voltage term of the pass device.
The row also fails at 125 C with typical and slow transistors and at 1.62 V, outside the signed-off corners,
because dVg is set by temperature: it is about 245 mV at 125 C with every process and supply, against about
194 mV at 27 C. In runs outside CI of the whole circuit with the extracted core, with the step at four phases of
the clock from a settled 0.5 mA, the worst phase gave 228.5 mV with typical transistors at 1.8 V, 230.5 mV with
slow transistors at 1.62 V (resistors and capacitors high) and 231.6 mV with fast transistors at 1.62 V, all at
125 C. The step bench runs only at the three corners of section 4, so no CI run shows these. The kit's pfet_01v8
swings 160 to 200 mV per decade at the current densities of a pass device at 125 C, so dVg at ff_hot is about
247 mV nearly independent of the width, and 200 mV would need eta of about 1.16, which no coupling capacitor gives.
Three sizings of the pass device and Cc were simulated, with the ff_hot undershoot below.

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
an extra gate charge of about 7 pC within the first 11 ns of the droop. The assist's droop half delivers its charge
only after the minimum, because its detector takes 6 to 9 ns to answer once the output crosses its threshold, so
it mainly shortens the recovery, to 82.8 ns at ff_hot.

**Release to the minimum load.** Three microseconds after a release from 10 mA to 50 uA the output is 17.6 mV above
VrefH at ss_cold (step-matrix bench), against 15.4 and 8.5 mV below it at ff_hot and tt. The release half of the
transient assist brings the output down to its threshold of about 1.253 V. Below that, with the pass device
carrying only the load, the output can fall only at about I_up/Cc, and the up current is smallest at ss_cold. The
up current cannot simply be raised, because by charge balance an up current of I_L Cc/(C_L + Cc), about 21 uA at
50 uA, already turns the pass device off, and the output then falls through the dead zone. The same release is not
back in the dead zone before the next edge of the matrix at ss_cold, so the row ``matrix_settled`` is unmet there.

**Release overshoot.** After the same release the output overshoots by 298.7 mV at ff_hot and 258.1 mV at tt
against 250 mV (217.0 mV at ss_cold). The overshoot is close to dVg/eta and peaks about 85 ns after the edge, while
the release half's shunt of at most 0.4 mA acts mainly on the return.

**Droop threshold at three sigma.** Over 30 mismatch samples of the assist bench at ff_hot the droop half's
threshold has a sigma of 18.5 mV, so its margin to the lowest steady-state output is -34.2 mV at three sigma against
5 mV. Its 2 um by 1 um mirror loads are the shortest that follow a 10 ns droop, and a lower threshold answers later.

**Ripple margin at ff_hot.** In ``signoff sim`` of the static bench at ff_hot the output ripple at 2 mA is 24.3 mV
against the project's 20 mV (the specification's 30 mV is met), while every other load stays under 0.8 mV and
neither assist half acts. A run of the same bench without the assist gave no figure, because its output left the
static band after the 0.5 mA step, so the part of the assist in this limit cycle is not known.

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
