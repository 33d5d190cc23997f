* VASHI test-mode bench: co-simulated step_ctrl and the on-chip test load

* ==============================================================================
* testmode.sp  one production step test after start-up
* ==============================================================================

.param ten = 500n
.include ldo_rig.inc

* 0.5 mA bench load with compliance near ground
bload vout 0 i = 0.5m * min(1, max(v(vout), 0) / 0.2)

* ------------------------------------------------------------------------------
* Tester and controller
* ------------------------------------------------------------------------------

* The test starts 1 us after the start-up of the step bench (2.4 us from en
* at 1.98 V, 3.6 us at 1.8 V, 5 us at 1.62 V), and the run ends 2 us later,
* past the longest count that the recovery row allows. step_ctrl raises
* load_on on a clk edge by design, so the test runs at that one phase.
.param tstart = {vdd > 1.9 ? 4u : vdd > 1.7 ? 5.2u : 6.5u}
.csparam tstop = {tstart + 2u}

* reset released at 0.2 us; start covers the clock edge 20 ns after tstart
vrst   rstsrc   0 pwl(0 0 0.2u 0 0.201u {vdd})
rrst   rstsrc   rst_n 50
vstart startsrc 0 pwl(0 0 {tstart - 50n} 0 {tstart - 49n} {vdd} {tstart + 50n} {vdd}
+                     {tstart + 51n} 0)
rstart startsrc start 50

aadc  [clk rst_n start below above] [clk_d rst_d start_d below_d above_d] adc
actrl [clk_d rst_d start_d below_d above_d]
+     [load_on_d flag_d ovf_d done_d c0_d c1_d c2_d c3_d c4_d c5_d c6_d c7_d] ctrl
adac  [load_on_d flag_d ovf_d done_d c0_d c1_d c2_d c3_d c4_d c5_d c6_d c7_d]
+     [load_on flag overflow done c0 c1 c2 c3 c4 c5 c6 c7] dac

.model adc  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model dac  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
.model ctrl d_cosim(simulation="$ROOT/build/cosim/step_ctrl_cosim.so" delay=100p)

* status outputs carry a light load so that every net is analog
rl_flag  flag     0 1meg
rl_ovf   overflow 0 1meg
rl_done  done     0 1meg
rl_c0    c0       0 1meg
rl_c1    c1       0 1meg
rl_c2    c2       0 1meg
rl_c3    c3       0 1meg
rl_c4    c4       0 1meg
rl_c5    c5       0 1meg
rl_c6    c6       0 1meg
rl_c7    c7       0 1meg

.control
set num_threads=1
save vout load_on done flag overflow c0 c1 c2 c3 c4 c5 c6 c7 xdut.vref_lo xdut.vref_hi
tran 0.5n $&tstop 0 2n
let vref_lo = v(xdut.vref_lo)
let vref_hi = v(xdut.vref_hi)
set wr_singlescale
set wr_vecnames
wrdata testmode.dat vout vref_lo vref_hi load_on done flag overflow c0 c1 c2 c3 c4 c5 c6 c7
.endc

.end
