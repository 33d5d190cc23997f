* ==============================================================================
* start_clamp.spice  output hold until the pass device conducts
* ==============================================================================

.subckt start_clamp en vout vin vss

* output level detector
* det stays high until vout passes about one nfet threshold, which the
* output never falls back to once it has regulated. Its pull-up needs no
* bias, because the pump's bias settles only after vg has started to fall,
* and is long to keep its standing current small once vout is up.
xdet_p    det      vss      vin      vin  sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdet_n    det      vout     vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold     en det vss vss vin vin hold sky130_fd_sc_hd__and2_1
xhold_b   hold vss vss vin vin hold_b sky130_fd_sc_hd__inv_1

* clamp, a switch over a current limit of about 150 uA
* The first 0.55 V fall of vg couples through Cc into the unpowered output.
* The switch carries that current from vss while vout would go negative, and
* the limit lets the output rise once the pass current passes it, so the
* pump's start never fights a stiff short.
* wide switch, so it drops little at the limit
xsw       vout     hold     lim      vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlim      lim      lbias    vss      vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=15

* limit bias, about 10 uA from vin through 100 kohm, only while the hold lasts
* A resistor, because a mirror of the pump's bias came up only after vg had
* started to fall.
xlsw      lsrc     hold_b   vin      vin  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlres     lsrc     lbias    vss      sky130_fd_pr__res_high_po_0p35 l=100
xldio     lbias    lbias    vss      vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloff     lbias    hold_b   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
cw_det    det    vss 2f
cw_hold   hold   vss 2f
cw_hold_b hold_b vss 2f
cw_lim    lim    vss 2f
cw_lsrc   lsrc   vss 2f
cw_lbias  lbias  vss 2f

.ends start_clamp
