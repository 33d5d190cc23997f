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
and 36.9 mV at 500 uA with reltol = 5e-4 (``signoff sim signoff/vashi.toml static --corner ff_hot``, and its deck
rerun by hand with the tighter tolerance). The ripple rows of CI therefore do not show this cycle, and it stands in
``signoff/pending``.

The repair must cut the charge of one event at middle loads: a faster release of the comparators at small
overdrive, or a pump ratio well under Ipass/10 between about 0.3 and 2 mA, where the down limit does not yet hold
the current. A lower ratio alone moves the worst load up to the knee of the limit, near 1.2 mA, where the same sum
is about 21 mV. Neither is built.
