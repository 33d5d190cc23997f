Comparator ramp of the model bench too short at ff_hot
======================================================

The model bench finds each comparator's trip point on a slow ramp of its input through the tap, and moves the first
decision back by the decision delay. The ramps ran from 6 mV below to 4 mV above each tap at 33 mV/us. At ff_hot
the upper comparator trips 3.3 mV above its tap with a decision delay of 34.7 ns, so its decision would have come
4.4 mV above the tap, past the end of the ramp. The ``signoff sim`` run of the model bench at ff_hot on the merge of
the transient assist (before commit 47ad501) stopped with "no decision on the ramp from 1500 to 1800 ns", and the
model printed no figure at that corner.

Each ramp now runs from 6 mV inside to 14 mV beyond its tap in the same 300 ns (67 mV/us), and the run at ff_hot
finds both trip points (3.3 and 4.1 mV from their taps). The trip points moved by less than 0.1 mV at tt and by
less than 0.5 mV at ss_cold.
