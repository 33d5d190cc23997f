* VASHI model bench: short transistor step of the whole circuit

* ==============================================================================
* step.sp  0.5 to 10 mA load step, then release to 50 uA
* ==============================================================================

.include ../../benches/sources.inc

* KLU, as in the full-circuit benches
.option klu
.include ../../circuits/vashi_ldo.spice

* Enabled from the start, with vout and vg held for the operating point at
* their settled 0.5 mA levels, which the bench writes into step_start.inc
* from its pass fit. This skips the 5 us start-up of the step bench.
ven      ensrc 0 {vdd}
ren      ensrc en 50

xdut     vin 0 vout vref clk en load_on above below vashi_ldo
cload    vout 0 200p
.include step_start.inc

* test load off
vlon     lonsrc 0 0
rlon     lonsrc load_on 50

* Bench load with compliance near ground. The step comes once the taps have
* settled from the first auto-zero, and the release once the step has
* recovered at ss_cold.
viset    iset 0 pwl(0 0.5m 1u 0.5m 1.01u 10m 1.8u 10m 1.81u 50u)
bload    vout 0 i = v(iset) * min(1, max(v(vout), 0) / 0.2)

.control
set num_threads=1
save vout en iset xdut.vg xdut.vref_lo xdut.vref_hi
tran 0.5n 4.82u 0 2n
let vg      = v(xdut.vg)
let vref_lo = v(xdut.vref_lo)
let vref_hi = v(xdut.vref_hi)
let iload   = v(iset)
set wr_singlescale
set wr_vecnames
wrdata step.dat vout vg vref_lo vref_hi en iload
.endc

.end
