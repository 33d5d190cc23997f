* VASHI step bench: 0.5 to 10 mA load step and release

* ==============================================================================
* step.sp  load step, release and start-up
* ==============================================================================

.include sources.inc
.include ../circuits/vashi_ldo.spice

* enable at 0.5 us, test load off
ven  ensrc 0 pwl(0 0 0.5u 0 0.501u {vdd})
ren  ensrc en 50
vlon lonsrc 0 0
rlon lonsrc load_on 50

xdut vin 0 vout vref clk en load_on above below vashi_ldo

* output load with compliance near ground
cload vout 0 200p
viset iset 0 pwl(0 0.5m 9u 0.5m 9.01u 10m 12.5u 10m 12.51u 0.5m)
bload vout 0 i = v(iset) * min(1, max(v(vout), 0) / 0.2)

.control
set num_threads=1
save vout en iset xdut.vg xdut.vref_lo xdut.vref_hi
tran 0.5n 16u 0 2n
let vg      = v(xdut.vg)
let vref_lo = v(xdut.vref_lo)
let vref_hi = v(xdut.vref_hi)
let iload   = v(iset)
set wr_singlescale
set wr_vecnames
wrdata step.dat vout vg vref_lo vref_hi en iload
.endc

.end
