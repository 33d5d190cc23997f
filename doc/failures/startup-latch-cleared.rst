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

The CI run of 5914b3c started at all eight enable phases at ss_cold in 4.95 us. The change that exposed the hazard is
the comparator's pair of second stages (``doc/failures/comparator-false-pulse.rst``): with one stage held low, a
starved comparator showed ``below`` asserted at an unmask, which happened to be the start-up direction, while each
output is now held at its inactive level, so a starved comparator shows ``below`` low until it decides.

The comparators cannot decide correctly before their bias is up, so their requests are now qualified. A small block,
``bias_ready``, mirrors nbias with two units against about 1 Mohm from vin and holds the pump's down request on and
its up request off until that mirror passes about half the settled bias. The start-up latch then arms at enable and
is only cleared by a fall of ``below`` from a biased comparator. ``step_ctrl`` still sees the comparators' own
outputs. Runs of ``signoff sim`` on commit 0964141 at ss_cold with en at 100 ns:

.. list-table::
   :header-rows: 1

   * - Bench
     - Result
   * - enable (0.5 mA)
     - in the dead zone 4.950 us after en, lowest output -30.4 mV, as in the CI run of 5914b3c
   * - enable (0.5 mA) at ff_hot
     - in the dead zone 2.353 us after en, lowest output -5.8 mV
   * - start-up debug deck, 2.5 us
     - the bias is ready 0.87 us after en, and the latch is still set at 2.5 us with the output rising
