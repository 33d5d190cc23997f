* ==============================================================================
* vashi_ldo.spice  VASHI charge-pump LDO top level
* ==============================================================================

.subckt vashi_ldo vin vss vout vref clk en load_on above below

* ------------------------------------------------------------------------------
* Reference and phases
* ------------------------------------------------------------------------------

xladder vref vref_hi vref_lo vref_droop vref_rise vss ref_ladder
xphase  clk en phi1 phi1_b phi2 phi2_b az1 az1_b az2 az2_b live1 live2 vin vss phase_gen

* ------------------------------------------------------------------------------
* Dead-zone comparators
* ------------------------------------------------------------------------------

* upper pair drives up, lower pair drives dn; the other output of each is unused
xcmp_hi vout vref_hi live1 live2 az1 az1_b az2 az2_b nbias pbias en
+       above hi_below vin vss cmp_pair
xcmp_lo vout vref_lo live1 live2 az1 az1_b az2 az2_b nbias pbias en
+       lo_above below vin vss cmp_pair

* ------------------------------------------------------------------------------
* Gate loop and load
* ------------------------------------------------------------------------------

* pump requests, held in the start-up direction until the comparator bias is up
xready  above below nbias up dn vin vss bias_ready
xpump   up dn en vref vg nbias pbias start vin vss charge_pump
xpass vin vg vout pass_stage
xload load_on vout vin vss test_load

* start-up hold of the output
xclamp  en vout vin vss start_clamp

* continuous-time droop and release assists
xassist vout vg vref_droop vref_rise nbias en start vin vss transient_assist

* ------------------------------------------------------------------------------
* Wire loads between blocks
* ------------------------------------------------------------------------------

cw_vref_hi vref_hi vss 20f
cw_vref_lo vref_lo vss 20f
cw_vref_droop vref_droop vss 20f
cw_vref_rise  vref_rise  vss 20f
cw_live1   live1   vss 20f
cw_live2   live2   vss 20f
cw_az1     az1     vss 20f
cw_az1_b   az1_b   vss 20f
cw_az2     az2     vss 20f
cw_az2_b   az2_b   vss 20f
cw_nbias   nbias   vss 20f
cw_pbias   pbias   vss 20f
cw_above   above   vss 20f
cw_below   below   vss 20f
cw_up      up      vss 20f
cw_dn      dn      vss 20f
cw_en      en      vss 20f
cw_load_on load_on vss 20f
cw_vref    vref    vss 20f
cw_start   start   vss 20f
cw_clk     clk     vss 20f

* vg crosses the pass array; half its route lies outside the vout plates
cw_vg      vg      vss 500f
cw_vout    vout    vss 2p

.ends vashi_ldo
