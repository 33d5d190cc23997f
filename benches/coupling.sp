coupling ratio of the floating pass gate to the output

* ==============================================================================
* coupling.sp  gate-to-output coupling of the pass stage
* ==============================================================================

.param vb05 = {vdd}
.param vb10 = {vdd}

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vsup   vdd_src 0    {vdd}
rsup   vdd_src vin  0.2

* ------------------------------------------------------------------------------
* Stages at 0.5 and 10 mA
* ------------------------------------------------------------------------------
xlight vin g05 out05 pass_stage
xheavy vin g10 out10 pass_stage

* gate bias through 1 Tohm, so the gate floats for the whole run
vbias05 b05 0 {vb05}
vbias10 b10 0 {vb10}
rb05   b05 g05 1e12
rb10   b10 g10 1e12

* 20 mV output droop with a 10 ns edge at 100 ns
vout05 o05 0 pwl(0 1.2 100n 1.2 110n 1.18)
vout10 o10 0 pwl(0 1.2 100n 1.2 110n 1.18)
ro05   o05 out05 0.1
ro10   o10 out10 0.1

* 1 pC drawn from each gate at 250 ns to size its total capacitance
iq05   g05 0 pulse(0 50u 250n 1n 1n 19n 1)
iq10   g10 0 pulse(0 50u 250n 1n 1n 19n 1)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
* operating points, heavy stage first because both share the supply resistor
dc vbias10 0.2 2.0 1m
meas dc bias10 find v(b10) when i(vout10)=10m
set gate_bias10 = $&bias10
alter vbias10 dc = $gate_bias10
dc vbias05 0.2 2.0 1m
meas dc bias05 find v(b05) when i(vout05)=0.5m
set gate_bias05 = $&bias05
alter vbias05 dc = $gate_bias05

* floating-gate transient
save v(g05) v(g10) v(out05) v(out10) i(vout05) i(vout10)

tran 0.2n 400n
meas tran gate05_a find v(g05)   at=90n
meas tran gate05_b find v(g05)   at=200n
meas tran gate05_c find v(g05)   at=300n
meas tran out05_a  find v(out05) at=90n
meas tran out05_b  find v(out05) at=200n
meas tran gate10_a find v(g10)   at=90n
meas tran gate10_b find v(g10)   at=200n
meas tran gate10_c find v(g10)   at=300n
meas tran out10_a  find v(out10) at=90n
meas tran out10_b  find v(out10) at=200n
meas tran ipass05  find i(vout05) at=90n
meas tran ipass10  find i(vout10) at=90n

* figures
let ratio_0p5ma = (gate05_b - gate05_a) / (out05_b - out05_a)
let ratio_10ma  = (gate10_b - gate10_a) / (out10_b - out10_a)
let ratio       = min(ratio_0p5ma, ratio_10ma)
let ctot05      = 1p / (gate05_b - gate05_c)
let ctot10      = 1p / (gate10_b - gate10_c)
let cg_0p5ma_pf = (1 - ratio_0p5ma) * ctot05 * 1e12
let cg_10ma_pf  = (1 - ratio_10ma) * ctot10 * 1e12
let cg_pf       = max(cg_0p5ma_pf, cg_10ma_pf)
* coupling seen by the gate, Cc plus the pass device gate-drain overlap
let cc_pf       = ratio_10ma * ctot10 * 1e12
let ipass_0p5ma = ipass05 * 1e3
let ipass_10ma  = ipass10 * 1e3
echo "ratio = $&ratio"
echo "ratio_0p5ma = $&ratio_0p5ma"
echo "ratio_10ma = $&ratio_10ma"
echo "cg_pf = $&cg_pf"
echo "cg_0p5ma_pf = $&cg_0p5ma_pf"
echo "cg_10ma_pf = $&cg_10ma_pf"
echo "cc_pf = $&cc_pf"
echo "ipass_0p5ma_ma = $&ipass_0p5ma"
echo "ipass_10ma_ma = $&ipass_10ma"
echo "vg_0p5ma_v = $gate_bias05"
echo "vg_10ma_v = $gate_bias10"
.endc

.end
