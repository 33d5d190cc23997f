* ==============================================================================
* pass_stage.spice  pass pfet with gate coupling capacitor
* ==============================================================================

.subckt pass_stage vin vg vout

* pass device, 15 mm in 1500 fingers of 10 um
* L = 0.18 because at L = 0.15 the ff_hot off current of 15 mm is about 220 uA.
xpass  vout vg   vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1500

* coupling capacitor, vg on the top plate
xcc    vg   vout         sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=84

.ends pass_stage
