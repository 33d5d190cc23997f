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
and vout still reached -0.145 V at tt (a schematic debug run of the release deck). The limit now hangs on a local
10 uA diode that conducts only while the clamp holds. In schematic ``signoff sim`` runs of the step bench the
start-up minimum is -38 mV at tt, -48 mV at ss_cold and -20 mV at ff_hot, and start-up takes 3.27, 4.55 and 2.12 us.
