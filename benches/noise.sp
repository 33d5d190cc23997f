* VASHI noise bench: threshold taps and the pass stage between pump events

* ==============================================================================
* noise.sp  small-signal noise of the taps and the held output
* ==============================================================================

* The loop is clocked and bang-bang, and ngspice has no periodic noise analysis,
* so these runs give only two parts of the output noise: what the ladder lays
* on the thresholds, and what the pass stage adds while its gate floats.

* ------------------------------------------------------------------------------
* Reference taps
* ------------------------------------------------------------------------------
vrefsrc vrefsrc 0 dc {vref} ac 1
rrefsrc vrefsrc vref 100
xladder vref vref_hi vref_lo vref_droop vref_rise 0 ref_ladder
* input capacitors of the two comparators on each tap
cin_hi  vref_hi 0 200f
cin_lo  vref_lo 0 200f

* ------------------------------------------------------------------------------
* Pass stage at 0.5 mA
* ------------------------------------------------------------------------------
vsup    vdd_src 0 dc {vdd} ac 1
rsup    vdd_src vin 0.2
xpass   vin vg vout pass_stage
cload   vout 0 200p
rload   vout 0 2.4k
* The servo sets the 1.2 V operating point only; through 1 Tohm and the gate's
* 150 pF it lets go of the gate above about 1 mHz.
eservo  servo 0 vout 0 1000
vservo  servo_ref servo {-1200 + 1.2}
rservo  servo_ref vg 1e12

.control
set num_threads=1
op
let vg_op = v(vg)
echo "vg_op_v = $&vg_op"

noise v(vref_hi) vrefsrc dec 20 10 100k
setplot noise2
let tap_hi_uv = onoise_total * 1e6
echo "tap_hi_noise_uv = $&tap_hi_uv"

noise v(vout) vsup dec 20 10 100k
setplot noise4
let vout_uv = onoise_total * 1e6
echo "pass_noise_uv = $&vout_uv"
.endc

.end
