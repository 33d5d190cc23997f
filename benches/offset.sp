* VASHI offset bench: cmp_pair threshold error after auto-zero

* ==============================================================================
* offset.sp  comparator trip points on a slow input ramp
* ==============================================================================

.include comparator_rig.inc

* upper ladder tap: Thevenin of ref_ladder's vref_hi, 4.4 kohm units
* (4 above, 121 below, about 17 kohm) and its 3.3 pF tap capacitor
vtap   tapsrc 0 1.21
rtap   tapsrc ref 17k
ctap   ref 0 3.3p
cw_ref ref 0 20f

* 0.5 mV per clock period through the threshold, LDO output impedance
vramp  rampsrc 0 pwl(0 1.202 0.5u 1.202 3.7u 1.218)
rramp  rampsrc in 1
cout   in 0 200p

* pair under test behind its own supply ammeter
vicmp  vin vin_cmp 0
xdut   in ref live1 live2 az1 az1_b az2 az2_b nbias pbias en
+      above below vin_cmp 0 cmp_pair

* gates of the other pair on the shared phases
cx_az1   az1   0 5f
cx_az1_b az1_b 0 2f
cx_az2   az2   0 5f
cx_az2_b az2_b 0 2f

.control
set num_threads=1
save in ref phi1 phi2 az1 az2 xdut.outa xdut.outb xdut.xa.out1 xdut.xa.gate
+    xdut.xb.out1 xdut.xb.gate i(vicmp) i(vipg)
tran 1n 3.8u 0 0.4n
meas tran icmp avg i(vicmp) from=1u to=3.7u
meas tran ipg  avg i(vipg)  from=1u to=3.7u
let i_pair  = icmp * 1e6
let i_phase = ipg * 1e6
echo "i_pair_ua = $&i_pair"
echo "i_phase_ua = $&i_phase"
let outa   = v(xdut.outa)
let outb   = v(xdut.outb)
let out1_a = v(xdut.xa.out1)
let gate_a = v(xdut.xa.gate)
let out1_b = v(xdut.xb.out1)
let gate_b = v(xdut.xb.gate)
set wr_singlescale
set wr_vecnames
wrdata offset.dat in ref phi1 phi2 outa outb az1 az2 out1_a gate_a out1_b gate_b
.endc

.end
