* VASHI quiescent bench: ground current at 50 uA with the test load off

* ==============================================================================
* quiescent.sp  supply and reference current less the load
* ==============================================================================

.include sources.inc
.include ../circuits/vashi_ldo.spice

* enable at 0.5 us, test load off
ven  ensrc 0 pwl(0 0 0.5u 0 0.501u {vdd})
ren  ensrc en 50
vlon lonsrc 0 0
rlon lonsrc load_on 50

xdut vin 0 vout vref clk en load_on above below vashi_ldo

* 50 uA load behind a current probe
cload vout 0 200p
vprobe vout vload 0
bload vload 0 i = 50u * min(1, max(v(vload), 0) / 0.2)

.control
set num_threads=1
save vout vsupply#branch vrefsrc#branch vprobe#branch
tran 0.5n 10u 0 5n

* 20 whole clock periods
meas tran isupply avg i(vsupply) from=8u to=10u
meas tran ireference avg i(vrefsrc) from=8u to=10u
meas tran iloadavg avg i(vprobe) from=8u to=10u
meas tran vout_avg avg v(vout) from=8u to=10u
let iq_ua     = (-isupply - ireference - iloadavg) * 1e6
let i_vref_ua = -ireference * 1e6
let vout_v    = vout_avg
echo "iq_ua = $&iq_ua"
echo "i_vref_ua = $&i_vref_ua"
echo "vout_v = $&vout_v"
.endc

.end
