* ==============================================================================
* cmp_pair.spice  interleaved auto-zeroed inverter comparators
* ==============================================================================

.subckt cmp_pair in ref live1 live2 az1 az1_b az2 az2_b nbias pbias en
+ above below vin vss

xenb       en vss vss vin vin en_b sky130_fd_sc_hd__inv_1

* pbias decoupling to vin
* Every current source here turns pbias into a second input with unit gain,
* so the kicks of the other pair must be filtered before they reach it.
xcpb       pbias vin vin vin sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second-stage bias pcas, a local copy of pbias
* A second-stage load goes into triode each time its output reaches vin, and
* its gate charge (about 6 fC an edge) kicked pbias by up to 12 mV, which the
* first stages read as an input of several millivolts at ff_hot. The second
* stages now hang on pcas, which feeds nothing else; an error there is divided
* by the first stage's gain. 1 uA from the nbias mirror, into the same diode as
* pbias, so both stages keep the same current density.
xpcas      pcas     pcas     vin      vin  sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncas      pcas     nbias    vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.3 pF keeps a kick near 20 mV and recovers in about 12 ns
xcpc       pcas vin vin vin sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* Comparator A
* ------------------------------------------------------------------------------

* input capacitor and plate switches
* 100 fF keeps the reset-switch charge near 0.3 mV and the ref load small
xcin_a    plate_a gate_a sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsref_a   plate_a  azd_a_b  ref      vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsin_a    plate_a  azd_a    in       vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The plate moves from ref to in one delay cell after the reset switch opens,
* so the stage never auto-zeroes on part of the input step.
xdly_a    az1 vss vss vin vin azd_a sky130_fd_sc_hd__dlygate4sd3_1
xdlyi_a   azd_a vss vss vin vin azd_a_b sky130_fd_sc_hd__inv_1

* reset switch, minimum complementary pair so the two channel charges cancel
xrn_a     out1_a   az1      gate_a   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp_a     out1_a   az1_b    gate_a   vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first stage, 3 uA current-source load on a common-source nfet
* The load has no input pfet in its stack, because the kit pfet needs
* about 1.2 V at ss_cold and left the current source without headroom.
xe1_a     top1_a   en_b     vin      vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_a     out1_a   pbias    top1_a   vin  sky130_fd_pr__pfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_a     out1_a   gate_a   vss      vss  sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* second stage at the first stage's current density, so its trip point
* sits on the first stage's auto-zero level
* No supply cut during auto-zero: its source jump coupled into pbias and
* flipped the other comparators. The hold nfet sinks the 2 uA instead.
xe2_a     top2_a   en_b     vin      vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_a     outa     pcas     top2_a   vin  sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_a     outa     out1_a   vss      vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold low during auto-zero and while disabled
xh_a      outa     az1      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhe_a     outa     en_b     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_a    outa vss vss vin vin outa_n sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Comparator B
* ------------------------------------------------------------------------------

* input capacitor and plate switches
* 100 fF keeps the reset-switch charge near 0.3 mV and the ref load small
xcin_b    plate_b gate_b sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsref_b   plate_b  azd_b_b  ref      vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsin_b    plate_b  azd_b    in       vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The plate moves from ref to in one delay cell after the reset switch opens,
* so the stage never auto-zeroes on part of the input step.
xdly_b    az2 vss vss vin vin azd_b sky130_fd_sc_hd__dlygate4sd3_1
xdlyi_b   azd_b vss vss vin vin azd_b_b sky130_fd_sc_hd__inv_1

* reset switch, minimum complementary pair so the two channel charges cancel
xrn_b     out1_b   az2      gate_b   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp_b     out1_b   az2_b    gate_b   vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first stage, 3 uA current-source load on a common-source nfet
* The load has no input pfet in its stack, because the kit pfet needs
* about 1.2 V at ss_cold and left the current source without headroom.
xe1_b     top1_b   en_b     vin      vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_b     out1_b   pbias    top1_b   vin  sky130_fd_pr__pfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_b     out1_b   gate_b   vss      vss  sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* second stage at the first stage's current density, so its trip point
* sits on the first stage's auto-zero level
* No supply cut during auto-zero: its source jump coupled into pbias and
* flipped the other comparators. The hold nfet sinks the 2 uA instead.
xe2_b     top2_b   en_b     vin      vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_b     outb     pcas     top2_b   vin  sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_b     outb     out1_b   vss      vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold low during auto-zero and while disabled
xh_b      outb     az2      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhe_b     outb     en_b     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_b    outb vss vss vin vin outb_n sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

xabove     live1 outa live2 outb vss vss vin vin above sky130_fd_sc_hd__a22o_1
xbelow     live1 outa_n live2 outb_n vss vss vin vin below sky130_fd_sc_hd__a22o_1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw_plate_a   plate_a   vss 2f
cw_gate_a    gate_a    vss 2f
cw_azd_a     azd_a     vss 2f
cw_azd_a_b   azd_a_b   vss 2f
cw_out1_a    out1_a    vss 2f
cw_top1_a    top1_a    vss 2f
cw_top2_a    top2_a    vss 2f
cw_outa      outa      vss 2f
cw_outa_n    outa_n    vss 2f
cw_plate_b   plate_b   vss 2f
cw_gate_b    gate_b    vss 2f
cw_azd_b     azd_b     vss 2f
cw_azd_b_b   azd_b_b   vss 2f
cw_out1_b    out1_b    vss 2f
cw_top1_b    top1_b    vss 2f
cw_top2_b    top2_b    vss 2f
cw_outb      outb      vss 2f
cw_outb_n    outb_n    vss 2f
cw_en_b      en_b      vss 2f
cw_pcas      pcas      vss 2f

.ends cmp_pair
