Start-up latch cleared at ss_cold
=================================

At ss_cold the macro on commit 1b0dc24 often never starts. The output stays near 0 V to the end of the run, and vg
stops near 1.48 V instead of falling to the pass device's threshold. Runs of ``signoff sim`` at ss_cold gave:

.. list-table::
   :header-rows: 1

   * - Bench
     - en
     - Output
   * - static (50 uA)
     - 500 ns
     - -0.2 mV at 21.1 us
   * - enable (0.5 mA), en stepped across one clock period
     - 100, 112.5, 137.5, 150, 162.5 and 187.5 ns
     - -0.2 mV at 11.3 us
   * - enable (0.5 mA)
     - 125 and 175 ns
     - in the dead zone 4.950 us after en
   * - enable (0.5 mA), the earlier deck with a fixed 6.5 us run
     - 500 ns
     - -0.2 mV at 6.5 us

The load plays no part, because the output stays below its 0.2 V compliance knee.

A debug run of the static deck at ss_cold, cut to 1.3 us and saving the latch nodes of the charge pump, shows the
sequence. The start-up latch sets at enable and the boosted down current takes vg from 1.62 to 1.47 V. The
comparator bias is still rising (nbias is 6 mV) when `below` first rises at 1.167 us. At 1.180 us, just after the
falling clk edge, `below` falls for about 7 ns and rises again. That fall of dn is the latch's clear condition, so
start goes low at 1.181 us. With the pass device still off the replica gives no down current, and vg only drifts
by a few millivolts per microsecond. The drop of `below` is most likely the newly live comparator of the pair,
which auto-zeroed while its bias was near zero and has not yet decided when it is unmasked. It was not traced
inside cmp_pair.

The CI run of 5914b3c started at all eight enable phases at ss_cold in 4.95 us, so the failure came with a later
change of the comparator or the pump. No repair has been tried. Either the hazard on `below` must be removed at its
cause, or the latch must not be cleared by a fall of dn until the comparator bias has settled.
