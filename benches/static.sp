* VASHI static bench: mean output and ripple from 50 uA to 10 mA

* ==============================================================================
* static.sp  load staircase after start-up
* ==============================================================================

.param ten = 500n
.include ldo_rig.inc

* test load off
vlon lonsrc 0 0
rlon lonsrc load_on 50

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------

* Each level is measured over its last 1 us. The 50 uA level ends once the
* light-load start-up has settled (8 us at 1.98 V, 9.5 us at 1.8 V, 10 us at
* 1.62 V). Later levels last as long as their step takes to settle at ff_hot
* (1.5 us from 50 uA, 0.8 us from 0.1 mA, 0.5 us from 0.2 mA, 0.3 us above)
* with margin for the slower corners, plus the window.
.param t1 = {vdd > 1.9 ? 8u : vdd > 1.7 ? 9.5u : 10u}
.param t2 = {t1 + 2.5u}
.param t3 = {t2 + 2u}
.param t4 = {t3 + 1.8u}
.param t5 = {t4 + 1.6u}
.param t6 = {t5 + 1.6u}
.csparam tstop = {t6 + 1.6u}
.csparam tlight = {t1 - 1u}
.csparam tlightend = {t1}

* 10 ns edges
viset iset 0 pwl(0    50u
+                {t1} 50u   {t1 + 10n} 0.1m
+                {t2} 0.1m  {t2 + 10n} 0.2m
+                {t3} 0.2m  {t3 + 10n} 0.5m
+                {t4} 0.5m  {t4 + 10n} 2m
+                {t5} 2m    {t5 + 10n} 5m
+                {t6} 5m    {t6 + 10n} 10m)
bload vout 0 i = v(iset) * min(1, max(v(vout), 0) / 0.2)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
save vout iset xdut.vg vrefsrc#branch @m.xdut.xassist.xdout.msky130_fd_pr__nfet_01v8[id] @m.xdut.xassist.xrout.msky130_fd_pr__nfet_01v8[id]
tran 0.5n $&tstop 0 5n
meas tran iref_avg avg i(vrefsrc) from=$&tlight to=$&tlightend
let i_vref_ua = -iref_avg * 1e6
echo "i_vref_ua = $&i_vref_ua"
let vg    = v(xdut.vg)
let iload = v(iset)
let i_droop   = @m.xdut.xassist.xdout.msky130_fd_pr__nfet_01v8[id]
let i_release = @m.xdut.xassist.xrout.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata static.dat vout vg iload i_droop i_release
.endc

.end
