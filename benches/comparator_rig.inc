* ==============================================================================
* comparator_rig.inc  phase generator and bias around comparator pairs
* ==============================================================================

.include sources.inc

* enable at 0.2 us
ven    ensrc 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren    ensrc en 50

* bias from vref through the charge pump's own reference chain
* The pair's current follows the corner as in the macro: (vref - Vgs)/R into
* four unit diodes, one unit each to pbias and nbias.
xrig_enb   en 0 0 vin vin en_b sky130_fd_sc_hd__inv_1
xrig_sw    rref_p en_b vref vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrig_res   rref_p nref 0 sky130_fd_pr__res_high_po_0p35 l=160
xrig_ref   nref nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xrig_npb   pbias nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrig_ppb   pbias pbias vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrig_pnb   nbias pbias vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrig_nnb   nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_nref    nref    0 20f
cw_rref_p  rref_p  0 2f
cw_en_b    en_b    0 2f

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
