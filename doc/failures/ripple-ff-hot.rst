Limit cycle at ff_hot and 500 uA
================================

At ff_hot and 500 uA the loop can settle into a limit cycle across the whole dead zone. In a schematic debug run of
the release deck held at 500 uA from enable, the output swung 34 mV peak-to-peak from start-up until 5.5 us and
then went quiet. Each event has the same shape: ``below`` stays asserted for 50 to 60 ns, the down pump moves vg by
about 25 mV at its 60 uA limit, and the output rises from 1.187 to 1.22 V, through the upper threshold, which
starts the same event upward. The comparator needs about 40 ns to release once the output is back inside, at the
small overdrive of a slow crossing, so each packet is about I_pump x 40 ns / Cc = 16 mV, and the floating gate adds
n Ut ln(1 + (C_L/Cc) I_pump / I_load) / eta, about 10 mV at this load. The sum exceeds the 20 mV dead zone. At
500 uA the replica asks for Ipass/10 = 50 uA, close to the down limit, so this load is the worst.

Whether the cycle starts depends on the state that the output reaches the load in, and so on the integrator. The
static bench at ff_hot on the extracted core gave 2.4 mV of ripple (0.04 mV at 500 uA) at the default tolerance,
and 36.9 mV at 500 uA with reltol = 5e-4 (``signoff sim signoff/vashi.toml static --corner ff_hot`` on commit
5782001, and its deck rerun by hand with the tighter tolerance). The step bench on the same drawn core (``signoff
sim`` on commit 50d4330, which changed only the start clamp) gave 30.9 mV of settled peak-to-peak output after the
release to 0.5 mA at ff_hot, over the 30 mV of the row ``settling``.

The down pump now runs at Ipass/20 below its limit (one copy of the pa diode against two), while the up pump keeps
Ipass/10. A down packet at 500 uA is then about half as large, the output comes back to rest inside the dead zone
after it, and the cycle, which needs an overrun in both directions, cannot close. The step recovery runs on the down
limit, which is unchanged, and the release recovery on the up pump. The two added pa units were first written by
hand into the extracted netlists of those two runs (static from commit 5782001, step from commit 50d4330), and the
ff_hot decks were rerun at both tolerances:

.. list-table::
   :header-rows: 1

   * - Run at ff_hot
     - reltol 1e-3 (default)
     - reltol 5e-4
   * - static bench, worst ripple over the seven loads
     - 0.21 mV
     - 0.13 mV
   * - step bench, settled peak-to-peak output
     - 4.98 mV
     - 0.53 mV

The redrawn pump itself is simulated in CI. In the CI run of commit 796bf7c the worst static ripple at ff_hot is
0.40 mV and the settled peak-to-peak output 18.8 mV, which is the end of the release recovery falling inside the
window that opens 1 us after the release (the output is flat from 1.2 us on).
