* VASHI model bench: short transistor step of the whole circuit

* ==============================================================================
* step.sp  0.5 to 10 mA load step after start-up, no release
* ==============================================================================

.param ten = 500n
.include ../../benches/ldo_rig.inc

* test load off
vlon     lonsrc 0 0
rlon     lonsrc load_on 50

* bench load with compliance near ground, step at 6.2 us
viset    iset 0 pwl(0 0.5m 6.2u 0.5m 6.21u 10m)
bload    vout 0 i = v(iset) * min(1, max(v(vout), 0) / 0.2)

.control
set num_threads=1
save vout en iset xdut.vg xdut.vref_lo xdut.vref_hi
tran 0.5n 7.2u 0 2n
let vg      = v(xdut.vg)
let vref_lo = v(xdut.vref_lo)
let vref_hi = v(xdut.vref_hi)
let iload   = v(iset)
set wr_singlescale
set wr_vecnames
wrdata step.dat vout vg vref_lo vref_hi en iload
.endc

.end
