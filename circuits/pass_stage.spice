* ==============================================================================
* pass_stage.spice  pass pfet with gate coupling capacitor
* ==============================================================================

.subckt pass_stage vin vg vout

* pass device, 7.5 mm in 750 fingers of 10 um
* L = 0.18 because at L = 0.15 the ff_hot off current is about 15 uA per mm.
* The kit pfet's gate swing from 0.5 to 10 mA hardly depends on width here,
* so the width is kept near the smallest that carries 10 mA at ss_cold, which
* keeps Cg small and eta high.
xpass  vout vg   vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=750

* coupling capacitor, 151 pF, vg on the top plate
xcc    vg   vout         sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=84

.ends pass_stage
