* VASHI static bench: mean output and ripple from 50 uA to 10 mA

* ==============================================================================
* static.sp  load staircase after start-up
* ==============================================================================

.param ten = 500n
.include ldo_rig.inc

* test load off
vlon lonsrc 0 0
rlon lonsrc load_on 50

* seven loads of 3 us each from 7 us, 10 ns edges
viset iset 0 pwl(0 50u 10u 50u 10.01u 0.1m 13u 0.1m 13.01u 0.2m 16u 0.2m 16.01u 0.5m
+                19u 0.5m 19.01u 2m 22u 2m 22.01u 5m 25u 5m 25.01u 10m)
bload vout 0 i = v(iset) * min(1, max(v(vout), 0) / 0.2)

.control
set num_threads=1
save vout iset xdut.vg vrefsrc#branch
tran 0.5n 28u 0 5n
meas tran iref_avg avg i(vrefsrc) from=8u to=10u
let i_vref_ua = -iref_avg * 1e6
echo "i_vref_ua = $&i_vref_ua"
let vg    = v(xdut.vg)
let iload = v(iset)
set wr_singlescale
set wr_vecnames
wrdata static.dat vout vg iload
.endc

.end
