Slow start-up at ss_cold
========================

With the down current held at its 60 uA limit from enable, the schematic step run at ss_cold took about 8.1 us to
bring the output into the dead zone, so the output was still outside the static band when the step bench began to
judge it at 8 us, and the run failed. Moving the gate of the pass device by about 1.5 V across about 151 pF of Cc
and gate capacitance takes that long at 60 uA. A boost of about 40 uA (a mirror of the pump reference, ten units of
4 um by 1 um) is added to the down current while the start-up latch is set. In the CI run of commit d5111e9
(schematic), start-up takes 3.23 us at tt, 4.50 us at ss_cold and 2.09 us at ff_hot.
