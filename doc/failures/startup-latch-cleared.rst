Start-up latch cleared at ss_cold
=================================

At ss_cold the macro on commit 1b0dc24 often never started. The output stayed near 0 V to the end of the run, and
vg stopped near 1.48 V instead of falling to the pass device's threshold. Runs of ``signoff sim`` at ss_cold gave:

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
     - 500 and 512.5 ns
     - -0.2 mV at 6.5 us

The load plays no part, because the output stays below its 0.2 V compliance knee.

A debug run of the static deck at ss_cold, cut to 1.3 us and saving the latch nodes of the charge pump, shows the
sequence. The start-up latch sets at enable and the boosted down current takes vg from 1.62 to 1.47 V. The
comparator bias is still rising (nbias is 6 mV) when `below` first rises at 1.167 us. At 1.180 us, just after the
falling clk edge, `below` falls for about 7 ns and rises again. That fall of dn is the latch's clear condition, so
start goes low at 1.181 us. With the pass device still off the replica gives no down current, and vg only drifts
by a few millivolts per microsecond. The fall comes from the comparator that is unmasked at the phase change, which
auto-zeroed and decided on a starved first stage.

The CI run of 5914b3c started at all eight enable phases at ss_cold in 4.95 us, so the failure came with a later
change of the comparator or the pump.

Fix
---

Commit d50406e places `bias_ready` between the pairs and the pump. It senses nbias with two unit nfets against
about 1 Mohm from vin, and until the bias passes about half its settled level it holds dn asserted and up low, the
start-up direction, so that no early decision can clear the latch. With it, ``signoff sim`` at ss_cold on d50406e
(and on 14e37d3 for the enable and static decks changed there) gave:

.. list-table::
   :header-rows: 1

   * - Bench
     - Result
   * - enable, all eight phases (en at 100 to 187.5 ns)
     - start-up of 4.9501 to 4.9513 us, lowest output -30.44 mV
   * - step
     - start-up of 4.950 us, every row met except the pending undershoot stretch and tap deviation
   * - step matrix (50 uA start-up)
     - start-up of 7.707 us
   * - static (50 uA start-up)
     - every static row met, means of 1.1920 to 1.2032 V
