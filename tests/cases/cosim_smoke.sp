* VASHI controller co-simulation smoke test: two step tests through d_cosim

* ==============================================================================
* cosim_smoke.sp  step_ctrl co-simulated from PWL comparator stand-ins
* ==============================================================================

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* 10 MHz clock, edges at 20.5 ns + k * 100 ns
vclk   clk   0 pulse(0 1.8 20n 1n 1n 49n 100n)
vrst   rst_n 0 pwl(0 0 160n 0 161n 1.8)

* start covers the edges at 420.5 ns and 2620.5 ns
vstart start 0 pwl(0 0 350n 0 351n 1.8 450n 1.8 451n 0
+                  2550n 0 2551n 1.8 2650n 1.8 2651n 0)

* below rises 20 ns after each load_on edge and falls 650 ns and 380 ns after it
vbelow below 0 pwl(0 0 440n 0 441n 1.8 1070.5n 1.8 1071.5n 0
+                  2640n 0 2641n 1.8 3000.5n 1.8 3001.5n 0)

* 30 ns trip of the upper comparator during the first settling only
vtrip  trip  0 pwl(0 0 700n 0 701n 1.8 730n 1.8 731n 0)

* Release overshoot, about 140 ns of above from every fall of load_on. It
* follows the controller's own edge, so it tests the freeze at its worst.
rlag   load_on lag 1k
clag   lag     0   200p
babove above 0 v = (v(lag) > 0.9 && v(load_on) < 0.9) ? 1.8 : v(trip)

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------

aadc   [clk rst_n start below above] [clk_d rst_d start_d below_d above_d] adc
actrl  [clk_d rst_d start_d below_d above_d]
+      [load_on_d flag_d ovf_d done_d c0_d c1_d c2_d c3_d c4_d c5_d c6_d c7_d] ctrl
adac   [load_on_d flag_d ovf_d done_d c0_d c1_d c2_d c3_d c4_d c5_d c6_d c7_d]
+      [load_on flag overflow done c0 c1 c2 c3 c4 c5 c6 c7] dac

.model adc  adc_bridge(in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p)
.model dac  dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p)
.model ctrl d_cosim(simulation="$ROOT/build/cosim/step_ctrl_cosim.so" delay=100p)

* outputs carry a light load so that every net is analog
rl_load_on load_on 0 1meg
rl_flag    flag    0 1meg
rl_ovf     overflow 0 1meg
rl_done    done    0 1meg
rl_c0      c0      0 1meg
rl_c1      c1      0 1meg
rl_c2      c2      0 1meg
rl_c3      c3      0 1meg
rl_c4      c4      0 1meg
rl_c5      c5      0 1meg
rl_c6      c6      0 1meg
rl_c7      c7      0 1meg

.control
set num_threads=1
tran 0.5n 4.8u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata cosim_smoke.dat v(below) v(above) v(load_on) v(flag) v(overflow) v(done)
+      v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)
.endc

.end
