* VASHI model bench: transient assist currents against the output

* ==============================================================================
* assist.sp  transient_assist output currents on a swept output
* ==============================================================================

* The held gate level comes from the bench, which places it midway between
* the light-load and full-load levels of the coupling run.
.include assist_levels.inc

vsup     vdd_src 0 {vdd}
rsup     vdd_src vin 0.2
vrefsrc  vref_src 0 {vref}
rrefsrc  vref_src vref 100

* ------------------------------------------------------------------------------
* Bias and taps as in the macro
* ------------------------------------------------------------------------------

* the pump only provides nbias, its own gate held apart
xpump    0 0 vin vref pump_vg nbias pbias pump_start vin 0 charge_pump
vpumpg   pump_vg 0 {vdd - 0.3}
xladder  vref vref_hi vref_lo vref_droop vref_rise 0 ref_ladder

* both comparator pairs idle on the pump's bias, with their outputs unused
xcmp_hi  mid mid 0 0 0 vin 0 vin nbias pbias vin hi_above hi_below vin 0 cmp_pair
xcmp_lo  mid mid 0 0 0 vin 0 vin nbias pbias vin lo_above lo_below vin 0 cmp_pair
vmid     mid 0 1.2

* ------------------------------------------------------------------------------
* Assist on a swept output and a held gate
* ------------------------------------------------------------------------------

* DC level for the sweep, then a droop and an overshoot with the slopes of a
* load step and its release
vout     vout 0 dc 1.2 pwl(0 1.2 20n 1.2 24n 1.14 28n 1.02 32n 1.04 40n 1.2 120n 1.2
+                          130n 1.3 145n 1.375 170n 1.35 320n 1.22)
vgate    vg 0 {vg_hold}
vstart   start 0 0
xassist  vout vg vref_droop vref_rise nbias vin start vin 0 transient_assist

.control
set num_threads=1

* each current is positive into its node
dc vout 0.9 1.5 2m
let iout = i(vout)
let ivg  = i(vgate)
let droop_tap = v(vref_droop)
let rise_tap  = v(vref_rise)
set wr_singlescale
set wr_vecnames
wrdata assist.dat iout ivg droop_tap rise_tap

* the same currents through the two edges
save v(vout) i(vout) i(vgate)
tran 0.05n 320n
let iout = i(vout)
let ivg  = i(vgate)
wrdata assist_edges.dat v(vout) iout ivg
.endc

.end
