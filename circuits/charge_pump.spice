* ==============================================================================
* charge_pump.spice  replica-scaled current-steering gate pump
* ==============================================================================

.subckt charge_pump up dn en vref vg nbias pbias start vin vss

* ------------------------------------------------------------------------------
* Enable and logic
* ------------------------------------------------------------------------------
xinv_en    en        vss vss vin vin en_b      sky130_fd_sc_hd__inv_1
xinv_up    up        vss vss vin vin up_b      sky130_fd_sc_hd__inv_1
xor_dn     dn start  vss vss vin vin dn_on     sky130_fd_sc_hd__or2_1
xinv_dn    dn_on     vss vss vin vin dn_off    sky130_fd_sc_hd__inv_1

* start-up latch, cleared by the first fall of dn or the first rise of up
* Nor set-reset latches, because kit flip-flops lose their state at falling
* clock edges in full-circuit runs.
xinv_dnl   dn        vss vss vin vin dn_low    sky130_fd_sc_hd__inv_1
xarm_q     en_b armed_b vss vss vin vin armed  sky130_fd_sc_hd__nor2_1
xarm_qb    dn armed     vss vss vin vin armed_b sky130_fd_sc_hd__nor2_1
* the delay keeps the rise of armed behind the fall of dn_low
xarm_dly   armed     vss vss vin vin armed_d   sky130_fd_sc_hd__dlygate4sd3_1
xclr_set   armed_d dn_low up vss vss vin vin clear_set sky130_fd_sc_hd__a21o_1
xclr_q     en_b start    vss vss vin vin seen  sky130_fd_sc_hd__nor2_1
xclr_qb    clear_set seen vss vss vin vin start sky130_fd_sc_hd__nor2_1
xinv_st    start     vss vss vin vin start_b   sky130_fd_sc_hd__inv_1
* 32 fF on each latch node, because with the bare cell loads a full-circuit
* run at the default tolerances flips the latch with no input moving
xch_armed   armed   vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xch_armed_b armed_b vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xch_seen    seen    vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xch_start   start   vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ------------------------------------------------------------------------------
* Reference, 4 uA from vref
* ------------------------------------------------------------------------------
* enable switch on the vref side, where a pfet keeps its overdrive at ss_cold
xmen_ref   rref_p en_b vref vin  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrref      rref_p nref vss  sky130_fd_pr__res_high_po_0p35 l=160
* four unit diodes
xmnref     nref nref vss vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xmnref_off nref en_b vss vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Comparator bias, 1 uA each
* ------------------------------------------------------------------------------
xmnpb      pbias nref vss vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmppb      pbias pbias vin vin  sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmppb_off  pbias en vin vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpnb      nbias pbias vin vin  sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnnb      nbias nbias vss vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnnb_off  nbias en_b vss vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Replica, 1/1500 of the pass device
* ------------------------------------------------------------------------------
xmrep      rep_hi vg vin vin  sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The cascode holds the replica drain near the output level, because the
* kit pfet has enough DIBL to double the replica current at a 1.6 V drop.
xmrep_cas  rep nref rep_hi vin  sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn1       rep rep vss vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_off   rep en_b vss vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up kick, 3 uA into the replica diode drives the pump to its limits
xmpkick    kick pbias vin vin  sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
* long switch, since a short one leaks more than the light-load replica at ff_hot
xmskick    rep start_b kick vin  sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Gain of 10 into a two-unit diode
* ------------------------------------------------------------------------------
* The cascode only caps the waste at full load, near 16 uA. It sits well
* above the pump limits below, so it bends the gain by less than 10%.
xmn2       lim rep vss vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10
xmcas      pa nref lim vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xmpa       pa pa vin vin  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmpa_off   pa en vin vin  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Down unit, the lesser of half the gain branch and 4 uA
* ------------------------------------------------------------------------------
* The excess over the limit is split off in one branch and taken from a
* second copy, which gives a sharp knee where a series limiter is soft.
* Each copy is one unit against the two of the diode, so the down current is
* Ipass/20 below its limit. At ff_hot and 0.5 mA a down packet of Ipass/10
* (about 50 uA for the 40 ns that a comparator needs to release at small
* overdrive) overran the whole dead zone and started a limit cycle, while
* the step recovery runs on the down limit, which is unchanged.
xmpxd      xdn pa vin vin  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlimd     xdn nref vss vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xmexd      xdn xdn vss vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpyd      ndn pa vin vin  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsubd     ndn xdn vss vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3       ndn ndn vss vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Up unit, the lesser of the gain branch and 3 uA
* ------------------------------------------------------------------------------
* two units per copy, an up current of Ipass/10
xmpxu      xup pa vin vin  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmlimu     xup nref vss vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
xmexu      xup xup vss vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpyu      yup pa vin vin  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmsubu     yup xup vss vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnup      yup yup vss vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnmid     mid yup vss vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1       mid mid vin vin  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1_off   mid en vin vin  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Down current, 15 copies (60 uA) plus a 1 uA floor
* ------------------------------------------------------------------------------
xmdn       sdn ndn vss vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15
xmdn_fl    sdn nbias vss vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdn       vg dn_on sdn vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdn_dump  vin dn_off sdn vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up boost, 40 uA more while the latch is set, because at ss_cold the
* 60 uA limit alone takes about 8 us to lift 151 pF of Cc by 1.5 V
xmdn_st    sdn nref st_src vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
xsdn_st    st_src start vss vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Up current, 16 copies (48 uA) plus a 1 uA floor
* ------------------------------------------------------------------------------
xmup       sup mid vin vin  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xmup_fl    sup pbias vin vin  sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsup       vg up_b sup vin  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsup_dump  vss up sup vin  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Gate clamp while disabled
* ------------------------------------------------------------------------------
xmclamp    vg en vin vin  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends charge_pump
