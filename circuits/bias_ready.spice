* ==============================================================================
* bias_ready.spice  pump requests held until the comparator bias is up
* ==============================================================================

.subckt bias_ready above below nbias up dn vin vss

* ------------------------------------------------------------------------------
* Bias sense
* ------------------------------------------------------------------------------
* Two nbias units against about 1 Mohm from vin, so sense falls once the bias
* passes about half its settled level at every corner. Before that the pairs
* decide on a starved first stage, and a late decision at an unmask drops
* below for a few ns, which the pump's start-up latch takes as the output
* reaching VrefL.
xsense   sense  nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xpull    vin    sense  vss         sky130_fd_pr__res_xhigh_po_0p35 l=175

xready   sense  vss vss vin vin ready   sky130_fd_sc_hd__inv_1
xwait    ready  vss vss vin vin waiting sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Requests
* ------------------------------------------------------------------------------
* down held on and up held off while waiting, the start-up direction
xdn      below  waiting vss vss vin vin dn sky130_fd_sc_hd__or2_1
xup      above  ready   vss vss vin vin up sky130_fd_sc_hd__and2_1

cw_sense sense  vss 2f
cw_ready ready  vss 2f

.ends bias_ready
