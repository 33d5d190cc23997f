* VASHI step bench: 0.5 to 10 mA load step and release

* ==============================================================================
* step.sp  load step, release and start-up
* ==============================================================================

.param ten = 500n
.include ldo_rig.inc

* test load off
vlon lonsrc 0 0
rlon lonsrc load_on 50

* load with compliance near ground, step at 7 us and release at 10 us
viset iset 0 pwl(0 0.5m 7u 0.5m 7.01u 10m 10u 10m 10.01u 0.5m)
bload vout 0 i = v(iset) * min(1, max(v(vout), 0) / 0.2)

.control
set num_threads=1
save vout en iset xdut.vg xdut.vref_lo xdut.vref_hi
tran 0.5n 13u 0 2n
let vg      = v(xdut.vg)
let vref_lo = v(xdut.vref_lo)
let vref_hi = v(xdut.vref_hi)
let iload   = v(iset)
set wr_singlescale
set wr_vecnames
wrdata step.dat vout vg vref_lo vref_hi en iload
.endc

.end
