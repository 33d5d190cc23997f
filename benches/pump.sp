* VASHI pump bench: gate pump currents at the full-load and light-load gate levels

* ==============================================================================
* pump.sp  charge_pump down and up currents with the replica on a held gate
* ==============================================================================

.include ../circuits/pass_stage.spice

.param vg_load = 0.8

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vsup     vdd_src 0      {vdd}
rsup     vdd_src vin    0.2
vrefsrc  vref_src 0     {vref}
rrefsrc  vref_src vref  100

* ------------------------------------------------------------------------------
* Pass stage that sets the gate level
* ------------------------------------------------------------------------------
xpass    vin gpass out  pass_stage
vgpass   gpass 0        {vg_load}
vout     out_src 0      1.2
rout     out out_src    0.1

* ------------------------------------------------------------------------------
* Logic inputs, 50 ohm and 1 ns edges
* ------------------------------------------------------------------------------
* enable at 0.1 us, one dn pulse to clear the start-up latch, then dn held
* from 0.8 to 2.4 us and up held from 2.6 to 4.2 us
ven      en_src 0 pwl(0 0 100n 0 101n {vdd})
ren      en_src en 50
vdn      dn_src 0 pwl(0 0 300n 0 301n {vdd} 500n {vdd} 501n 0 800n 0 801n {vdd} 2400n {vdd} 2401n 0)
rdn      dn_src dn 50
vup      up_src 0 pwl(0 0 2600n 0 2601n {vdd} 4200n {vdd} 4201n 0)
rup      up_src up 50

* ------------------------------------------------------------------------------
* Pump on a held gate
* ------------------------------------------------------------------------------
xpump    up dn en vref vg nbias pbias start vin 0 charge_pump
cw_start start  0       20f
vgate    vg_src 0       {vg_load}
rgate    vg_src vg      10

* ------------------------------------------------------------------------------
* Bias loads of two comparator pairs
* ------------------------------------------------------------------------------
* pbias decoupling, first-stage loads on their auto-zero diodes, and the
* nbias copy that feeds each pair's second-stage bias
xcpb_hi  vin pbias vin vin     sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1a_hi  out1a_hi pbias vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1a_hi  out1a_hi out1a_hi 0 0  sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs1b_hi  out1b_hi pbias vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1b_hi  out1b_hi out1b_hi 0 0  sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xncas_hi pcas_hi nbias 0 0      sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcas_hi pcas_hi pcas_hi vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xcpb_lo  vin pbias vin vin     sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1a_lo  out1a_lo pbias vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1a_lo  out1a_lo out1a_lo 0 0  sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs1b_lo  out1b_lo pbias vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1b_lo  out1b_lo out1b_lo 0 0  sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xncas_lo pcas_lo nbias 0 0      sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcas_lo pcas_lo pcas_lo vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

cw_nbias nbias 0 20f
cw_pbias pbias 0 20f

.control
set num_threads=1

* gate levels at 10 mA and 50 uA with the output at 1.2 V
dc vgpass 0.2 1.8 1m
meas dc vg_full find v(gpass) when i(vout)=10m
meas dc vg_light find v(gpass) when i(vout)=50u
set level_full = $&vg_full
set level_light = $&vg_light

save i(vgate) v(vg) v(dn) v(up)

* full load, figures right after each run because the next run opens a new plot
alter vgpass dc = $level_full
alter vgate dc = $level_full
tran 1n 4.3u
meas tran i_dn_full avg i(vgate) from=1.6u to=2.35u
meas tran i_up_full avg i(vgate) from=3.4u to=4.15u
let down_ua = -i_dn_full * 1e6
let up_ua   = i_up_full * 1e6
echo "down_ua = $&down_ua"
echo "up_ua = $&up_ua"

* light load
alter vgpass dc = $level_light
alter vgate dc = $level_light
tran 1n 4.3u
meas tran i_dn_light avg i(vgate) from=1.6u to=2.35u
meas tran i_up_light avg i(vgate) from=3.4u to=4.15u
let down_light_ua = -i_dn_light * 1e6
let up_light_ua   = i_up_light * 1e6
echo "down_light_ua = $&down_light_ua"
echo "up_light_ua = $&up_light_ua"

echo "vg_full_v = $level_full"
echo "vg_light_v = $level_light"
.endc

.end
