Reference taps kicked by the comparators
========================================

Each comparator's 100 fF input capacitor moves its plate from vout to the tap at the start of every auto-zero,
so it takes C_in x (tap - vout) from the tap twice a clock period. While the output is far from the dead zone,
during a load step, its release or start-up, the four comparators on a tap draw about 1 uA from it. The tap's
source is the ladder, whose Thevenin resistance is about 17 kohm (four units above vref_hi, 121 below), so the
taps move by the product. In the CI run of commit 796bf7c (step bench, extracted core) the largest move from 1 us
before the step to the end of the run was 10.6 mV at tt, 8.0 mV at ss_cold and 13.6 mV at ff_hot.

More decoupling does not help. The 3.3 pF tap capacitors already give a time constant of 56 ns, and the
excursion lasts 0.5 to 1 us, so the taps settle at the resistive drop whatever the capacitor. Within the 12 uA
that the vref port allows, the ladder can take about 7 uA, which cuts its Thevenin resistance to about 6 kohm and
the deviation to about 3 mV, still above 2 mV. A buffer on each tap adds its own offset to the threshold, and a
coarse precharge of the plate from a low-impedance copy of the tap adds a phase to every comparator. Neither is
built, and the project row ``tap_deviation`` stands in ``signoff/pending``.
