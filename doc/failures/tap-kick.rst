Reference taps kicked by the comparators
========================================

Each comparator's 100 fF input capacitor moves its plate from vout to the tap at the start of every auto-zero, so it
takes C_in x (tap - vout) from the tap twice a clock period. While the output is far from the dead zone, during a
load step, its release or start-up, the four comparators on a tap draw about 1 uA from it. The tap's source is the
ladder of 4.4 kohm units, whose Thevenin resistance is about 17 kohm at vref_hi (4 units above, 121 below) and 25
kohm at vref_lo (6 above, 119 below), so the taps move by the product. In the CI run of commit 796bf7c (step bench,
extracted core) the largest move from 1 us before the step to the end of the run was 10.6 mV at tt, 8.0 mV at
ss_cold and 13.6 mV at ff_hot.

Three repairs were simulated, each in a copy of commit 824b7d2 with only ``circuits/ref_ladder.spice`` changed, by
``signoff sim`` of the step bench at tt on the extracted core. None was kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Ladder
     - Ladder current (uA)
     - Tap deviation at tt (mV)
     - Other figures of the run
   * - built
     - 125 units of res_high_po_0p35, l = 4 um, 3.3 pF on each tap
     - 2.3
     - 10.6 (CI run of 796bf7c)
     - recovery 525 ns, settled 0.02 mV
   * - 1
     - units of res_high_po_0p69, l = 4 um
     - 4.1
     - 6.37
     - recovery 550 ns, settled 0.03 mV
   * - 2
     - units of res_high_po_1p41, l = 5 um
     - 7.0
     - 4.39
     - recovery 563 ns, settled 0.03 mV
   * - 3
     - built units, 33 pF on each tap
     - 2.3
     - 5.24
     - recovery 565 ns, settled 5.72 mV

The deviation falls about as the ladder's Thevenin resistance, as the drop estimate above expects, and three times
the current (attempt 2, which also exceeds the ladder's 3 uA budget) still leaves 4.4 mV. A tenfold tap capacitor (attempt 3) halves the deviation but stretches the taps'
recovery past the settling window, so the settled output moves by 5.7 mV. The 12 uA that the vref port allows
leaves the ladder about 8.6 uA beside the pump's reference, which would give about 3.8 mV, so no ladder reaches
2 mV. A buffer on each tap adds its own offset to the threshold, and a coarse
precharge of the input plate from a low-impedance copy of the tap adds a phase to every comparator. Neither is
built, and the project row ``tap_deviation`` stands in ``signoff/pending`` with the built design's figures.
