* VASHI assist bench: thresholds, idle current, gate leakage and droop charge

* ==============================================================================
* assist.sp  transient_assist alone on a forced output
* ==============================================================================

* supply and reference through their source impedance
vsupply vsupply 0 {vdd}
rsupply vsupply vin  0.2
vrefsrc vrefsrc 0 {vref}
rrefsrc vrefsrc vref 100

* ------------------------------------------------------------------------------
* Bias and thresholds from the real blocks
* ------------------------------------------------------------------------------
* the pump only provides nbias here, its own gate held apart
xpump  0 0 vin vref pump_vg nbias pbias pump_start vin 0 charge_pump
vpumpg pump_vg 0 {vdd - 0.3}
xladder vref vref_hi vref_lo vref_droop vref_rise 0 ref_ladder

* ------------------------------------------------------------------------------
* Assist on a forced output and a held gate
* ------------------------------------------------------------------------------
* vg is held near its light-load level, where the idle leakage is largest
vout   vout 0 1.2
vgate  vg   0 {vdd - 0.3}
ven    en   0 {vdd}
vstart start 0 0
viassist vin vin_assist 0
xassist vout vg vref_droop vref_rise nbias en start vin_assist 0 transient_assist

* port wire loads
cw_vref_droop vref_droop 0 20f
cw_vref_rise  vref_rise  0 20f
cw_nbias      nbias      0 20f

.control
set num_threads=1

* idle at 1.2 V
op
let idle_ua = i(viassist) * 1e6
let vg_leak_ua = -i(vgate) * 1e6
let vref_droop_v = v(vref_droop)
let vref_rise_v = v(vref_rise)
echo "idle_ua = $&idle_ua"
let vg_leak_abs_ua = abs(vg_leak_ua)
echo "vg_leak_ua = $&vg_leak_ua"
echo "vg_leak_abs_ua = $&vg_leak_abs_ua"
echo "vref_droop_v = $&vref_droop_v"
echo "vref_rise_v = $&vref_rise_v"

* thresholds, where each output device carries 5 uA
save vout @m.xassist.xdout.msky130_fd_pr__nfet_01v8[id] @m.xassist.xrout.msky130_fd_pr__nfet_01v8[id]
dc vout 1.08 1.32 0.5m
let sink = @m.xassist.xdout.msky130_fd_pr__nfet_01v8[id]
let shunt = @m.xassist.xrout.msky130_fd_pr__nfet_01v8[id]
meas dc droop_v find v(vout) when sink=5u cross=last
meas dc rise_v find v(vout) when shunt=5u cross=1
let droop_mv = droop_v * 1e3
let rise_mv = rise_v * 1e3
let margin_droop_mv = (1.167 - droop_v) * 1e3
let margin_release_mv = (rise_v - 1.233) * 1e3
echo "droop_threshold_mv = $&droop_mv"
echo "rise_threshold_mv = $&rise_mv"
echo "margin_droop_mv = $&margin_droop_mv"
echo "margin_release_mv = $&margin_release_mv"

* fast dip: the output falls as it does without the assist at ff_hot
alter @vout[pwl] = [ 0 1.2 20n 1.2 23n 1.18 26n 1.125 29n 1.047 31n 0.995 33n 0.975 40n 1.0 80n 1.2 ]
save @m.xassist.xdout.msky130_fd_pr__nfet_01v8[id] vout
tran 0.05n 60n
let sink = @m.xassist.xdout.msky130_fd_pr__nfet_01v8[id]
meas tran droop_charge integ sink from=20n to=31n
let droop_charge_pc = droop_charge * 1e12
echo "droop_charge_pc = $&droop_charge_pc"
.endc

.end
