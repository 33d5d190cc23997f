Slow release to the minimum load
================================

After a release from 10 mA to 50 uA the output rises about 300 mV. The pass device then carries only the load, and
with its gate floating the output can only fall as fast as the up pump lifts vg against Cc, about I_up/Cc. At 50 uA
the replica gives I_up of 5 to 7 uA, so the output falls at 24 to 48 mV/us and stays above the dead zone for several
microseconds.

The up current cannot simply be raised. While the gate floats, an up current Ir into vg is drawn mostly through Cc
from C_L, and charge balance gives the pass current as

.. code-block:: text

   Ipass = I_L - Ir (1 + C_L/Cc)

so an up current of I_L Cc/(C_L + Cc), about 21 uA at 50 uA with Cc of 151 pF, already turns the pass device off.
Any up current beyond that bound rides Cc onto vout as a further fall, and near re-entry the floating gate then
overruns the dead zone.

Two boosts of the up current, switched by a continuous-time comparator on vout, were tried in schematic runs of the
release bench and then removed:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Boost and threshold
     - Back below VrefH after the release
     - Output after the boost ends
   * - 1
     - 20 uA above 1.24 V
     - 3.12 us at tt (``signoff sim`` of the release bench)
     - fell through the dead zone to below 1.18 V (schematic debug run of the release deck)
   * - 2
     - 24 uA above 1.25 V
     - 3.00 us at tt, 3.18 us at ff_hot, over 3.5 us at ss_cold (``signoff sim`` of the release bench)
     - 1.12 V at tt

Both boosts, with the replica's 5 to 7 uA beside them, lie near or above the 21 uA bound. With the boost on, the
output falls at 115 to 130 mV/us, so by the same balance the pass current drops to about 4 to 10 uA, a fifth of the
load or less. When the boost stops, the floating gate can restore the load current only after the output has fallen
a further n Ut ln(I_L/Ipass)/eta, and the dn pump of a few microamps at this load is too weak to stop it, so the
output ends well below the dead zone. Any switched boost that is fast enough to return within 3 us leaves this
shortfall.

A third attempt doubled the up gain branch (``xmpxu`` and ``xmpyu`` of four copies), so that the up current is
about Ipass/5 below its limit. It was run in a copy of commit 824b7d2 by ``signoff sim`` of the release bench at tt
with ``--schematic``, beside the unchanged circuit run the same way. The output fell at about 59 mV/us instead of
30, and 3 us after the release it was still 132.6 mV above VrefH, against 189.9 mV for the unchanged circuit. The
attempt was not kept. A larger ratio was not simulated, because near re-entry the up current must stay well under
the bound given above.

The repair needs an up current that tapers as the output nears the dead zone (a transconductance from vout, which is
a feedback path that needs its own stability analysis), and is not built. The release bench prints the overshoot,
the margin to VrefH 3 us after the release, and the return time where the run holds it, and the project row
``release_minimum_load`` stands in ``signoff/pending``.

The release half of ``transient_assist`` takes the tapered path without feeding the up pump. Above its threshold of
about 1.253 V it shunts vout to ground with a transconductance of its own and feeds vg with 0.4 of the shunt
current, close to Cc/(C_L + Cc), so that vg holds still while C_L discharges and the pass device keeps the load
current when the shunt stops. In ``signoff sim`` of the step-matrix bench on the extracted core the output was
15.4 mV below VrefH 3 us after the release at ff_hot and 8.5 mV below at tt, with no dead-zone crossing, but still
17.6 mV above at ss_cold. Below the half's threshold the output falls only at about I_up/Cc again, and the remaining
40 mV take longest at ss_cold, so the row stays in ``signoff/pending``.
