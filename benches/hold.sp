* VASHI hold bench: false comparator pulses inside and outside the dead zone

* ==============================================================================
* hold.sp  phase_gen with both comparator pairs on held inputs
* ==============================================================================

.include sources.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* enable at 0.2 us
ven    ensrc 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren    ensrc en 50

* ladder taps: Thevenin of ref_ladder, about 17 kohm, with its 3.3 pF tap capacitors
vtaphi taphisrc 0 1.21
rtaphi taphisrc ref_hi 17k
ctaphi ref_hi 0 3.3p
vtaplo taplosrc 0 1.19
rtaplo taplosrc ref_lo 17k
ctaplo ref_lo 0 3.3p

* 10 mV inside both thresholds, then 10 mV above the upper and below the lower
vhold  holdsrc 0 pwl(0 1.200 2.2u 1.200 2.25u 1.220 4.25u 1.220 4.3u 1.180 6.3u 1.180)
rhold  holdsrc in 1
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

xphase clk en phi1 phi1_b phi2 phi2_b az1 az1_b az2 az2_b live1 live2 vin 0 phase_gen
xhi    in ref_hi live1 live2 az1 az1_b az2 az2_b nbias pbias en
+      above hi_below vin 0 cmp_pair
xlo    in ref_lo live1 live2 az1 az1_b az2 az2_b nbias pbias en
+      lo_above below vin 0 cmp_pair

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

cw_live1   live1   0 20f
cw_live2   live2   0 20f
cw_az1     az1     0 20f
cw_az1_b   az1_b   0 20f
cw_az2     az2     0 20f
cw_az2_b   az2_b   0 20f
cw_ref_hi  ref_hi  0 20f
cw_ref_lo  ref_lo  0 20f
cw_nbias   nbias   0 20f
cw_pbias   pbias   0 20f
cw_en      en      0 20f
cw_clk     clk     0 20f

* pump switch gate, wire and bridge input
cabove above 0 30f
cbelow below 0 30f

.control
set num_threads=1
save in above below
tran 1n 6.3u 0 1n
set wr_singlescale
set wr_vecnames
wrdata hold.dat in above below
.endc

.end
