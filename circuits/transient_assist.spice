* ==============================================================================
* transient_assist.spice  continuous-time droop and release assists
* ==============================================================================

.subckt transient_assist vout vg vref_droop vref_rise nbias en start vin vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
* act is en high and the start-up latch clear
xen_p      en_b  en    vin   vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_n      en_b  en    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xact_p1    act_m en_b  vin   vin  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xact_p2    act   start act_m vin  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xact_n1    act   en_b  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xact_n2    act   start vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xactb_p    act_b act   vin   vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xactb_n    act_b act   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Droop detector
* ------------------------------------------------------------------------------
* three bias units of tail
xdtail     dtn   nbias vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xdsw       dt    act   dtn   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the vout side is 20 against 12, which places the trip about 0.5 n Ut below
* vref_droop, away from the lowest steady-state output
xdin_out   da    vout  dt    vss  sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdin_ref   db    vref_droop dt vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdld_out   da    da    vin   vin  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdld_ref   db    db    vin   vin  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the reference side against three units, so dy takes current only
* past the trip; loads 1 um long, short enough to follow a 10 ns droop,
* because at 0.5 um their drain-voltage gain put the mirror near 3.6 and the
* trip 20 to 40 mV early at ff_hot
xdk        dy    db    vin   vin  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* vout couples onto the reference-side diode, so a fast droop steers the pair
* well before its overdrive alone would
xdff       vout  db    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdyref     dy    nbias vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
* small diode of the output devices' length, so the excess is mirrored up
* about 19 times at every corner
xdyd       dy    dy    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdyoff     dy    act_b vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Droop outputs
* ------------------------------------------------------------------------------
xdpd       dg    dy    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xdgd       dg    dg    vin   vin  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* source into vout, about 4 mA at ff_hot
xdsrc      vout  dg    vin   vin  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=60
* vg sink at about half the source, so the charge it draws through Cc is
* replaced on vout and the sink never regenerates
xdrep      dm    dg    vin   vin  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xdgl       dg    vin   vss  sky130_fd_pr__res_high_po_0p35 l=175
xdml       dm    vss   vss  sky130_fd_pr__res_high_po_0p35 l=175
xdm        dm    dm    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdout      vg    dm    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8

* ------------------------------------------------------------------------------
* Release detector
* ------------------------------------------------------------------------------
* one bias unit of tail
xrtail     rtn   nbias vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsw       rt    act   rtn   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the vout side is 16 against 24, which places the trip about 0.4 n Ut above
* vref_rise
xrin_out   ra    vout  rt    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrin_ref   rb    vref_rise rt vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrld_out   ra    ra    vin   vin  sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrld_ref   rb    rb    vin   vin  sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* twice the vout side against one unit; loads 4 um long for matching, as
* this half need not be fast
xrk        ry    ra    vin   vin  sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xryref     ry    nbias vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xryd       ry    ry    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xryoff     ry    act_b vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Release outputs
* ------------------------------------------------------------------------------
* shunt from vout, about 280 uA at ff_hot
xrout      vout  ry    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40
* vg source of 0.4 of the shunt, just under Cc/(C_L+Cc), so vg holds still
* while C_L discharges
xrpv       rg    ry    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xrgd       rg    rg    vin   vin  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xrgl       rg    vin   vss  sky130_fd_pr__res_high_po_0p35 l=90
xrvg       vg    rg    vin   vin  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4

.ends transient_assist
