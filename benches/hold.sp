* VASHI hold bench: false comparator pulses inside and outside the dead zone

* ==============================================================================
* hold.sp  phase_gen with both comparator pairs on held inputs
* ==============================================================================

.include comparator_rig.inc

* ladder taps: Thevenin of ref_ladder (17 and 25 kohm) with their 3.3 pF tap capacitors
vtaphi taphisrc 0 1.21
rtaphi taphisrc ref_hi 17k
ctaphi ref_hi 0 3.3p
cw_ref_hi ref_hi 0 20f
vtaplo taplosrc 0 1.19
rtaplo taplosrc ref_lo 25k
ctaplo ref_lo 0 3.3p
cw_ref_lo ref_lo 0 20f

* 10 mV inside both thresholds, then near each threshold, then 10 mV above the
* upper and below the lower
vhold  holdsrc 0 pwl(0 1.200 2.2u 1.200 2.25u 1.195 4.25u 1.195 4.3u 1.205 6.3u 1.205
+                    6.35u 1.220 8.35u 1.220 8.4u 1.180 10.4u 1.180)

* The near holds sit 5 mV inside each threshold, and 7.5 mV at 125 C, where
* the pairs' own trip lies about 4.4 mV inside the zone (offset bench), so
* that a decision there is false at every corner.
vnear  nearshape 0 pwl(0 0 2.2u 0 2.25u 1 4.25u 1 4.3u -1 6.3u -1 6.35u 0)
bnear  heldsrc holdsrc v = v(nearshape) * (temper > 100 ? 2.5m : 0)
rhold  heldsrc in 1
cout   in 0 200p

* both pairs as in the whole circuit
xhi    in ref_hi live1 live2 az1 az1_b az2 az2_b nbias pbias en
+      above hi_below vin 0 cmp_pair
xlo    in ref_lo live1 live2 az1 az1_b az2 az2_b nbias pbias en
+      lo_above below vin 0 cmp_pair

.control
set num_threads=1
save in above below
tran 1n 10.4u 0 1n
set wr_singlescale
set wr_vecnames
wrdata hold.dat in above below
.endc

.end
