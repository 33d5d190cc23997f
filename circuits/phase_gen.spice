* ==============================================================================
* phase_gen.spice  non-overlapping phases and auto-zero pulses
* ==============================================================================

.subckt phase_gen clk en phi1 phi1_b phi2 phi2_b az1 az1_b az2 az2_b live1 live2 vin vss

* ------------------------------------------------------------------------------
* Enable synchroniser
* ------------------------------------------------------------------------------

* ens rises just after a rising clk edge, before clk_g, so the first phase is whole
xsync1 clk vin en vss vss vin vin sync1 sky130_fd_sc_hd__dfrtp_1
xsync2 clk sync1 en vss vss vin vin ens ens_b sky130_fd_sc_hd__dfrbp_1

* ------------------------------------------------------------------------------
* Gap delay
* ------------------------------------------------------------------------------

* Each delay is two inverting RC stages, so one stage sees a rising ramp while
* the other sees a falling one. The sense thresholds then cancel to first order
* and both clk edges get the same delay.
* the lines idle while disabled and start on the same clk edge as ens
xgap_drv  clk ens vss vss vin vin gap_in1 sky130_fd_sc_hd__nand2_1
xgap1_res  gap_in1 gap1_rc vss sky130_fd_pr__res_high_po_0p35 l=120
xgap1_sn   gap1_sn gap1_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgap1_sp   gap1_sn gap1_rc vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgap1_bn   gap_b1 gap1_sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgap1_bp   gap_b1 gap1_sn vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgap1_inv  gap_b1 vss vss vin vin gap_in2 sky130_fd_sc_hd__inv_1

xgap2_res  gap_in2 gap2_rc vss sky130_fd_pr__res_high_po_0p35 l=120
xgap2_sn   gap2_sn gap2_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgap2_sp   gap2_sn gap2_rc vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgap2_bn   clk_g gap2_sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgap2_bp   clk_g gap2_sn vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Auto-zero delay
* ------------------------------------------------------------------------------

xaz_drv   clk_g vss vss vin vin az_in1 sky130_fd_sc_hd__inv_1
xaz1_res  az_in1 az1_rc vss sky130_fd_pr__res_high_po_0p35 l=330
xaz1_cap  az1_rc vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xaz1_sn   az1_sn az1_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaz1_sp   az1_sn az1_rc vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xaz1_bn   az_b1 az1_sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaz1_bp   az_b1 az1_sn vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xaz1_inv  az_b1 vss vss vin vin az_in2 sky130_fd_sc_hd__inv_1

xaz2_res  az_in2 az2_rc vss sky130_fd_pr__res_high_po_0p35 l=330
xaz2_cap  az2_rc vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xaz2_sn   az2_sn az2_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaz2_sp   az2_sn az2_rc vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xaz2_bn   clk_a az2_sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaz2_bp   clk_a az2_sn vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xaz2_inv  clk_a vss vss vin vin clk_a_b sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------

* phi1 = clk & clk_g, phi2 = !clk & !clk_g, both gated by ens
xphi1_b   clk clk_g ens vss vss vin vin phi1_b sky130_fd_sc_hd__nand3_1
xphi1     phi1_b vss vss vin vin phi1 sky130_fd_sc_hd__inv_1
xphi2     clk clk_g ens_b vss vss vin vin phi2 sky130_fd_sc_hd__nor3_1
xphi2_b   phi2 vss vss vin vin phi2_b sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Auto-zero pulses
* ------------------------------------------------------------------------------

* az1 runs from the start of phi1 until clk_a rises, az2 from phi2 until clk_a falls
xaz1_b    phi1 clk_a_b vss vss vin vin az1_b sky130_fd_sc_hd__nand2_1
xaz1      az1_b vss vss vin vin az1 sky130_fd_sc_hd__inv_1
xaz2_b    phi2 clk_a vss vss vin vin az2_b sky130_fd_sc_hd__nand2_1
xaz2      az2_b vss vss vin vin az2 sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Comparator windows
* ------------------------------------------------------------------------------

* Comparator A goes live after its third whole masked phase and B one phase
* later, and from then on their windows overlap. The first auto-zeroes after
* enable start with the gate far from its level and with pbias still
* recovering from the enable kick, so their decisions are never used.
* The count is a two-phase chain of nor set-reset latches: each sets while its
* phase is high and the latch before it is already set. Kit flip-flops lose
* their state at falling clock edges in full-circuit runs
* (doc/failures/valid-window-race.rst).
xen_b     en vss vss vin vin en_b sky130_fd_sc_hd__inv_1

xcnt1_q   en_b cnt1_b vss vss vin vin cnt1 sky130_fd_sc_hd__nor2_1
xcnt1_qb  phi1 cnt1 vss vss vin vin cnt1_b sky130_fd_sc_hd__nor2_1

xcnt2_s   cnt1 phi2 vss vss vin vin cnt2_s sky130_fd_sc_hd__and2_1
xcnt2_q   en_b cnt2_b vss vss vin vin cnt2 sky130_fd_sc_hd__nor2_1
xcnt2_qb  cnt2_s cnt2 vss vss vin vin cnt2_b sky130_fd_sc_hd__nor2_1

xcnt3_s   cnt2 phi1 vss vss vin vin cnt3_s sky130_fd_sc_hd__and2_1
xcnt3_q   en_b cnt3_b vss vss vin vin cnt3 sky130_fd_sc_hd__nor2_1
xcnt3_qb  cnt3_s cnt3 vss vss vin vin cnt3_b sky130_fd_sc_hd__nor2_1

xcnt4_s   cnt3 phi2 vss vss vin vin cnt4_s sky130_fd_sc_hd__and2_1
xcnt4_q   en_b cnt4_b vss vss vin vin cnt4 sky130_fd_sc_hd__nor2_1
xcnt4_qb  cnt4_s cnt4 vss vss vin vin cnt4_b sky130_fd_sc_hd__nor2_1

xcnt5_s   cnt4 phi1 vss vss vin vin cnt5_s sky130_fd_sc_hd__and2_1
xcnt5_q   en_b cnt5_b vss vss vin vin cnt5 sky130_fd_sc_hd__nor2_1
xcnt5_qb  cnt5_s cnt5 vss vss vin vin cnt5_b sky130_fd_sc_hd__nor2_1

* set at the start of the third phi2, after A's third auto-zero
xcnt6_s   cnt5 phi2 vss vss vin vin cnt6_s sky130_fd_sc_hd__and2_1
xcnt6_q   en_b cnt6_b vss vss vin vin both sky130_fd_sc_hd__nor2_1
xcnt6_qb  cnt6_s both vss vss vin vin cnt6_b sky130_fd_sc_hd__nor2_1

* 32 fF on each latch node, for the same reason as in the pump's start-up latch
xch_cnt1    cnt1    vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xch_cnt2    cnt2    vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xch_cnt3    cnt3    vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xch_cnt4    cnt4    vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xch_cnt5    cnt5    vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xch_cnt1_b  cnt1_b  vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xch_cnt2_b  cnt2_b  vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xch_cnt3_b  cnt3_b  vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xch_cnt4_b  cnt4_b  vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xch_cnt5_b  cnt5_b  vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xch_cnt6_b  cnt6_b  vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xch_both    both    vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

xlive1    both phi1_b vss vss vin vin live1 sky130_fd_sc_hd__and2_1
xlive2    both phi2_b vss vss vin vin live2 sky130_fd_sc_hd__and2_1

.ends phase_gen
