* VASHI model bench: charge pump currents into a held gate

* ==============================================================================
* pump.sp  down and up currents on a gate staircase
* ==============================================================================

* The gate staircase comes from the bench, which places its steps at pass
* currents read from the fitted pass curve.
.include pump_levels.inc

vsup     vdd_src 0 {vdd}
rsup     vdd_src vin 0.2
vrefsrc  vref_src 0 {vref}
rrefsrc  vref_src vref 100

* ------------------------------------------------------------------------------
* Logic inputs, 50 ohm and 1 ns edges
* ------------------------------------------------------------------------------

ven      en_src 0 pwl(0 0 100n 0 101n {vdd})
ren      en_src en 50
rdn      dn_src dn 50
rup      up_src up 50

* ------------------------------------------------------------------------------
* Pump on the held gate
* ------------------------------------------------------------------------------

xpump    up dn en vref vg nbias pbias start vin 0 charge_pump
rgate    vg_src vg 10

* both comparator pairs idle on the pump's bias, with their outputs unused
xcmp_hi  mid mid 0 0 0 vin 0 vin nbias pbias en hi_above hi_below vin 0 cmp_pair
xcmp_lo  mid mid 0 0 0 vin 0 vin nbias pbias en lo_above lo_below vin 0 cmp_pair
vmid     mid 0 1.2
cw_nbias nbias 0 40f
cw_pbias pbias 0 40f

.control
set num_threads=1
save i(vgate) v(vg) v(dn) v(up)
tran 1n 15.6u 0 2n
let ivg = i(vgate)
set wr_singlescale
set wr_vecnames
wrdata pump.dat v(vg) ivg v(dn) v(up)
.endc

.end
