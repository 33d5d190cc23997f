* ==============================================================================
* test_load.spice  switched 9.5 mA test load
* ==============================================================================

.subckt test_load load_on vout vin vss

* gate driver
xinv_a     load_on   vss vss vin vin load_b  sky130_fd_sc_hd__inv_1
xinv_b     load_b    vss vss vin vin drive   sky130_fd_sc_hd__inv_2
* gate resistor, sets the current edges near 10 ns
xrgate     drive gate vss  sky130_fd_pr__res_high_po_0p35 l=130

* load switch, 60 um
xmload     sink gate vss vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6

* series resistors take most of the drop to hold the current over corners
xrload_a   vout sink vss  sky130_fd_pr__res_high_po_5p73 l=6.5
xrload_b   vout sink vss  sky130_fd_pr__res_high_po_5p73 l=6.5
xrload_c   vout sink vss  sky130_fd_pr__res_high_po_5p73 l=6.5
xrload_d   vout sink vss  sky130_fd_pr__res_high_po_5p73 l=6.5

* wire loads
cw_load_b  load_b  vss 2f
cw_drive   drive   vss 2f
cw_gate    gate    vss 2f
cw_sink    sink    vss 2f

.ends test_load
