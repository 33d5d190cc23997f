* VASHI step-matrix bench: light-load start-up and seven load edges

* ==============================================================================
* matrix.sp  start-up at 50 uA, then seven load edges
* ==============================================================================

.param ten = 500n
.include ldo_rig.inc

* test load off
vlon lonsrc 0 0
rlon lonsrc load_on 50

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------

* At 50 uA the start-up runs the output up to about 1.33 V, and the release
* half has 3 us to bring it back, so the first edge waits for the start-up
* (2.4 us from en at 1.98 V, 3.6 us at 1.8 V, 5 us at 1.62 V) and 3 us more.
* Each edge gets what its return needs: 1.5 us after a full-load edge,
* 1.8 us after a light-load step and 3.3 us after each release to 50 uA.
.param e1 = {vdd > 1.9 ? 6u : vdd > 1.7 ? 7u : 8.5u}
.param e2 = {e1 + 1.8u}
.param e3 = {e2 + 1.5u}
.param e4 = {e3 + 1.5u}
.param e5 = {e4 + 1.5u}
.param e6 = {e5 + 3.3u}
.param e7 = {e6 + 1.8u}
.csparam tstop = {e7 + 3.3u}

* edges of 10 ns except the two marked
viset iset 0 pwl(0     50u
+                {e1}  50u   {e1 + 10n}  0.5m
*                1 ns
+                {e2}  0.5m  {e2 + 1n}   10m
+                {e3}  10m   {e3 + 10n}  0.5m
*                100 ns
+                {e4}  0.5m  {e4 + 100n} 10m
+                {e5}  10m   {e5 + 10n}  50u
+                {e6}  50u   {e6 + 10n}  0.5m
+                {e7}  0.5m  {e7 + 10n}  50u)
bload vout 0 i = v(iset) * min(1, max(v(vout), 0) / 0.2)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
save vout en iset xdut.vref_lo xdut.vref_hi @m.xdut.xassist.xdout.msky130_fd_pr__nfet_01v8[id] @m.xdut.xassist.xrout.msky130_fd_pr__nfet_01v8[id]
tran 0.5n $&tstop 0 2n
let vref_lo = v(xdut.vref_lo)
let vref_hi = v(xdut.vref_hi)
let iload   = v(iset)
let i_droop   = @m.xdut.xassist.xdout.msky130_fd_pr__nfet_01v8[id]
let i_release = @m.xdut.xassist.xrout.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata matrix.dat vout vref_lo vref_hi en iload i_droop i_release
.endc

.end
