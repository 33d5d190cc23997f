Slow start-up at ss_cold
========================

With the down current held at its 60 uA limit from enable, the schematic step run at ss_cold took about 8.1 us to
bring the output into the dead zone, so the output was still outside the static band when the step bench began to
judge it at 8 us, and the run failed. Moving the gate of the pass device by about 1.5 V across about 151 pF of Cc
and gate capacitance takes that long at 60 uA. A boost of about 40 uA (a mirror of the pump reference, ten units of
4 um by 1 um) is added to the down current while the start-up latch is set. Debug runs of the same deck put the
ss_cold start-up near 3.5 us, and the ff_hot start-up peak at 1.2207 V, above VrefH but below the 1.23 V static limit.
