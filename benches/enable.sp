* VASHI enable bench: start-up from one enable phase

* ==============================================================================
* enable.sp  start-up with en at a set phase of clk
* ==============================================================================

* en rises at ten, which the row steps across one clock period
.param ten = 100n
.include ldo_rig.inc

* test load off
vlon lonsrc 0 0
rlon lonsrc load_on 50

* 0.5 mA load with compliance near ground
bload vout 0 i = 0.5m * min(1, max(v(vout), 0) / 0.2)

.control
set num_threads=1
save vout en xdut.vref_lo xdut.vref_hi

* The run ends 1.2 us after the output first reaches 1.185 V, which leaves
* the measure that long to see it stay in the static band.
stop when v(vout) > 1.185
tran 0.5n 8u 0 2n
let reached = time[length(time) - 1]
let stop_at = reached + 1.2u
delete all
stop when time > $&stop_at
resume
let vref_lo = v(xdut.vref_lo)
let vref_hi = v(xdut.vref_hi)
set wr_singlescale
set wr_vecnames
wrdata enable.dat vout vref_lo vref_hi en
.endc

.end
