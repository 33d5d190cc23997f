* VASHI step bench: 0.5 to 10 mA load step and release at four clock phases

* ==============================================================================
* step.sp  load steps and releases at four clock phases
* ==============================================================================

.param ten = 500n
.include ldo_rig.inc

* test load off
vlon lonsrc 0 0
rlon lonsrc load_on 50

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------

* The first step comes about 1 us after the start-up, which takes 2.4 us from
* en at 1.98 V, 3.6 us at 1.8 V and 5 us at 1.62 V. Each later edge comes
* 3 us after the one before, once its settled window has closed, and every
* step lands a quarter clock period later than the last.
.param tfirst = {vdd > 1.9 ? 4u : vdd > 1.7 ? 5.2u : 6.5u}
.param tgap   = 3u
.param tshift = 25n
.param s0 = {tfirst}
.param r0 = {s0 + tgap}
.param s1 = {r0 + tgap + tshift}
.param r1 = {s1 + tgap}
.param s2 = {r1 + tgap + tshift}
.param r2 = {s2 + tgap}
.param s3 = {r2 + tgap + tshift}
.param r3 = {s3 + tgap}
.csparam tstop = {r3 + tgap + 25n}

viset iset 0 pwl(0      0.5m  {s0} 0.5m  {s0 + 10n} 10m  {r0} 10m  {r0 + 10n} 0.5m
+                {s1}   0.5m  {s1 + 10n} 10m  {r1} 10m  {r1 + 10n} 0.5m
+                {s2}   0.5m  {s2 + 10n} 10m  {r2} 10m  {r2 + 10n} 0.5m
+                {s3}   0.5m  {s3 + 10n} 10m  {r3} 10m  {r3 + 10n} 0.5m)
bload vout 0 i = v(iset) * min(1, max(v(vout), 0) / 0.2)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
save vout en iset xdut.vg xdut.vref_lo xdut.vref_hi @m.xdut.xassist.xdout.msky130_fd_pr__nfet_01v8[id] @m.xdut.xassist.xrout.msky130_fd_pr__nfet_01v8[id]
tran 0.5n $&tstop 0 2n
let vg      = v(xdut.vg)
let vref_lo = v(xdut.vref_lo)
let vref_hi = v(xdut.vref_hi)
let iload   = v(iset)
let i_droop   = @m.xdut.xassist.xdout.msky130_fd_pr__nfet_01v8[id]
let i_release = @m.xdut.xassist.xrout.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
* assist currents: sink from vg and shunt from vout
wrdata step.dat vout vg vref_lo vref_hi en iload i_droop i_release
.endc

.end
