* VASHI model bench: pass stage current against gate at several drops

* ==============================================================================
* pass.sp  pass_stage DC curves for the model fit
* ==============================================================================

* ideal supply, so vsg and vsd are exactly the swept values
vsup     vin 0 {vdd}

* one stage for each source-drain drop, all on one swept gate
vsg      vin gate 0.6
xpass1   vin gate out1 pass_stage
xpass2   vin gate out2 pass_stage
xpass3   vin gate out3 pass_stage
xpass4   vin gate out4 pass_stage
xpass5   vin gate out5 pass_stage
vout1    out1 0 {vdd - 0.3}
vout2    out2 0 {vdd - 0.45}
vout3    out3 0 {vdd - 0.6}
vout4    out4 0 {vdd - 0.8}
vout5    out5 0 {vdd - 1.0}

.control
set num_threads=1
dc vsg 0.2 1.6 2m
let vsg_v = v(vin) - v(gate)
let i1 = i(vout1)
let i2 = i(vout2)
let i3 = i(vout3)
let i4 = i(vout4)
let i5 = i(vout5)
set wr_singlescale
set wr_vecnames
wrdata pass.dat vsg_v i1 i2 i3 i4 i5
.endc

.end
