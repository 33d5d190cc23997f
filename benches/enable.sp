* VASHI enable bench: start-up with en swept across one clock period

* ==============================================================================
* enable.sp  start-up from eight enable phases
* ==============================================================================

.include sources.inc
.include ../circuits/vashi_ldo.spice

* en rises at ten, stepped by an eighth of the clock period
.param ten = 500n
ven  ensrc 0 pwl(0 0 {ten} 0 {ten + 1n} {vdd})
ren  ensrc en 50
vlon lonsrc 0 0
rlon lonsrc load_on 50

xdut vin 0 vout vref clk en load_on above below vashi_ldo

* 0.5 mA load with compliance near ground
cload vout 0 200p
bload vout 0 i = 0.5m * min(1, max(v(vout), 0) / 0.2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout en xdut.vref_lo xdut.vref_hi
foreach tenable 500n 512.5n 525n 537.5n 550n 562.5n 575n 587.5n
  alterparam ten = $tenable
  reset
  tran 0.5n 8.5u 0 2n
  let vref_lo = v(xdut.vref_lo)
  let vref_hi = v(xdut.vref_hi)
  wrdata enable_$tenable.dat vout vref_lo vref_hi en
  destroy
end
.endc

.end
