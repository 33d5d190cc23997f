Multiplier on poly resistors
============================

An m= multiplier on the kit's res_high_po wrappers was ignored by ngspice, so four parallel load resistors gave the current of one. Parallel poly resistors are written as repeated instances. The multiplier is kept only on MOS devices and on cap_mim_m3_1, where the coupling bench confirms the expected capacitance.
