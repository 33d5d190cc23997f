Output pulled below ground at enable
====================================

At enable the pump pulls vg about 0.55 V down from vin before the pass device conducts. That fall couples through
Cc into the unpowered output, which the 200 pF and the compliant bench load leave floating, so vout reached about
-0.19 V at tt and -0.32 V at ss_cold near 1.2 us (step bench, schematic, first cut). A rail that far below ground
forward-biases the junctions of the loaded domain at the hot corner.

The start clamp (``start_clamp``) now holds vout while en is asserted and vout is below about one nfet threshold.
It is an nfet switch over a current limit of about 150 uA, so it carries the coupled current from vss while vout
would go negative, and lets the output rise once the pass current passes the limit. A first version mirrored the
limit from nbias. Its 150 um2 of gate area held nbias back by 0.6 us after enable, after vg had started to fall,
and vout still reached -0.145 V at tt (a schematic debug run of the release deck). A second version hung the limit
on a local diode fed from pbias. It gave -0.038 V at tt in a schematic debug run, but in the first run of
``make crossings`` (extracted core, commit 5782001) the output reached -0.102 V at ff_cold and -0.083 V with
typical transistors, because pbias itself settles only after vg has begun to fall. The limit is now biased from vin
through a 100 kohm resistor, and its detector pull-up is a long pfet that needs no bias. In the CI run of commit
796bf7c (extracted core) the start-up minimum is -33 mV at tt, -30 mV at ss_cold and -6 mV at ff_hot, and
``doc/crossings.rst`` gives the crossing corners.
