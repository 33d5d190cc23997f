* VASHI offset bench: cmp_pair threshold error after auto-zero

* ==============================================================================
* offset.sp  comparator trip points on a slow input ramp
* ==============================================================================

.include sources.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* enable at 0.2 us
ven    ensrc 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren    ensrc en 50

* upper ladder tap: Thevenin of ref_ladder's vref_hi, 4.4 kohm units
* (4 above, 121 below, about 17 kohm) and its 3.3 pF tap capacitor
vtap   tapsrc 0 1.21
rtap   tapsrc ref 17k
ctap   ref 0 3.3p

* 0.5 mV per clock period through the threshold, LDO output impedance
vramp  rampsrc 0 pwl(0 1.202 0.5u 1.202 3.7u 1.218)
rramp  rampsrc in 1
cout   in 0 200p

* ------------------------------------------------------------------------------
* Bias diodes as in the charge pump
* ------------------------------------------------------------------------------

ibn    vin nbias 1u
xdn    nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibp    pbias 0 1u
xdp    pbias pbias vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

* separate ammeters on each block's supply
vipg   vin vin_pg 0
vicmp  vin vin_cmp 0

xphase clk en phi1 phi1_b phi2 phi2_b az1 az1_b az2 az2_b live1 live2 vin_pg 0 phase_gen
xdut   in ref live1 live2 az1 az1_b az2 az2_b nbias pbias en
+      above below vin_cmp 0 cmp_pair

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* wire load of each port net plus the gates of the other pair
cw_live1   live1   0 20f
cw_live2   live2   0 20f
cw_az1     az1     0 25f
cw_az1_b   az1_b   0 22f
cw_az2     az2     0 25f
cw_az2_b   az2_b   0 22f
cw_ref     ref     0 20f
cw_nbias   nbias   0 20f
cw_pbias   pbias   0 20f
cw_en      en      0 20f
cw_clk     clk     0 20f

* pump switch gate, wire and bridge input
cabove above 0 30f
cbelow below 0 30f

.control
set num_threads=1
save in ref phi1 phi2 xdut.outa xdut.outb i(vicmp) i(vipg)
tran 1n 3.8u 0 0.4n
meas tran icmp avg i(vicmp) from=1u to=3.7u
meas tran ipg  avg i(vipg)  from=1u to=3.7u
let i_pair  = icmp * 1e6
let i_phase = ipg * 1e6
echo "i_pair_ua = $&i_pair"
echo "i_phase_ua = $&i_phase"
let outa = v(xdut.outa)
let outb = v(xdut.outb)
set wr_singlescale
set wr_vecnames
wrdata offset.dat in ref phi1 phi2 outa outb
.endc

.end
