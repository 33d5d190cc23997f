* ==============================================================================
* comparator_rig.inc  phase generator and bias around comparator pairs
* ==============================================================================

.include sources.inc

* enable at 0.2 us
ven    ensrc 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren    ensrc en 50

* bias diodes as in the charge pump
ibn    vin nbias 1u
xdn    nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibp    pbias 0 1u
xdp    pbias pbias vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phases, behind their own supply ammeter
vipg   vin vin_pg 0
xphase clk en phi1 phi1_b phi2 phi2_b az1 az1_b az2 az2_b live1 live2 vin_pg 0 phase_gen

* port wire loads
cw_live1   live1   0 20f
cw_live2   live2   0 20f
cw_az1     az1     0 20f
cw_az1_b   az1_b   0 20f
cw_az2     az2     0 20f
cw_az2_b   az2_b   0 20f
cw_nbias   nbias   0 20f
cw_pbias   pbias   0 20f
cw_en      en      0 20f
cw_clk     clk     0 20f

* pump switch gate, wire and bridge input on each output
cabove above 0 30f
cbelow below 0 30f
