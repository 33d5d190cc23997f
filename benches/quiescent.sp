* VASHI quiescent bench: ground current at 50 uA with the test load off

* ==============================================================================
* quiescent.sp  supply and reference current less the load
* ==============================================================================

.param ten = 500n
.include ldo_rig.inc

* test load off
vlon lonsrc 0 0
rlon lonsrc load_on 50

* 50 uA load behind a current probe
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
