Pass device off current at ff_hot
=================================

A 15 mm pfet_01v8 at L = 0.15 um leaked about 220 uA at ff_hot with its gate at vin and 0.78 V across it, against the 15 uA allowed, and more than the 50 uA minimum load. The leakage comes from drain-induced barrier lowering at minimum length. The pass device was moved to L = 0.18 um, which leaks 4.4 uA at ff_hot and still carries 10 mA with vg at 0.62 V at ss_cold. The replica in the charge pump was moved to the same length.
