Replica current at ff_hot
=========================

At 50 uA load and ff_hot the down current was 20 uA, about Ipass/2.5, against about Ipass/10. Two causes were found. The start-up kick switch (pfet, L = 0.15 um) leaked 92 nA into the replica diode, three times the replica current itself, and the replica ran at 1.6 V drain drop, where the kit pfet's barrier lowering raises its current about twice above that of the pass device at 0.78 V. The kick switch is now L = 1 um and the replica drain is held by a cascode whose gate is the reference diode, which brings the down current to about 11 uA at that point.
