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

* The run ends 1.2 us after the output first reaches 1.185 V, which holds the
* settled start-up at every corner. A start-up that never gets there runs on
* to 1.2 us past the 10 us that the row allows.
.csparam tlimit = {ten + 11.2u}
.csparam thold  = 1.2u

.control
set num_threads=1
save vout en xdut.vref_lo xdut.vref_hi

* first reach, then the hold after it
stop when v(vout) > 1.185
tran 0.5n $&tlimit 0 2n
let treach = time[length(time) - 1]
if treach < tlimit
  let tend = treach + thold
  delete all
  stop when time > $&tend
  resume
end

let vref_lo = v(xdut.vref_lo)
let vref_hi = v(xdut.vref_hi)
set wr_singlescale
set wr_vecnames
wrdata enable.dat vout vref_lo vref_hi en
.endc

.end
