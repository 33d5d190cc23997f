* VASHI model bench: short transistor step of the whole circuit

* ==============================================================================
* step.sp  0.5 to 10 mA load step, then release to 50 uA
* ==============================================================================

.param ten = 500n
.include ../../benches/ldo_rig.inc

* test load off
vlon     lonsrc 0 0
rlon     lonsrc load_on 50

* Bench load with compliance near ground. The step comes as soon as the
* output has settled at ss_cold, and the release once the step has recovered
* there, to keep the run short.
viset    iset 0 pwl(0 0.5m 6u 0.5m 6.01u 10m 6.8u 10m 6.81u 50u)
bload    vout 0 i = v(iset) * min(1, max(v(vout), 0) / 0.2)

.control
set num_threads=1
save vout en iset xdut.vg xdut.vref_lo xdut.vref_hi
tran 0.5n 9.82u 0 2n
let vg      = v(xdut.vg)
let vref_lo = v(xdut.vref_lo)
let vref_hi = v(xdut.vref_hi)
let iload   = v(iset)
set wr_singlescale
set wr_vecnames
wrdata step.dat vout vg vref_lo vref_hi en iload
.endc

.end
