* VASHI model bench: comparator pair thresholds and decision delays

* ==============================================================================
* comparator.sp  both cmp_pair instances on the ladder and phase_gen
* ==============================================================================

.include ../../benches/sources.inc

* KLU, about a third less CPU here with the same figures at ss_cold
.option klu

* enable at 0.1 us
ven      en_src 0 pwl(0 0 100n 0 101n {vdd})
ren      en_src en 50

xladder  vref vref_hi vref_lo vref_droop vref_rise 0 ref_ladder
xphase   clk en phi1 phi1_b phi2 phi2_b az1 az1_b az2 az2_b live1 live2 vin 0 phase_gen
xcmp_hi  in vref_hi live1 live2 az1 az1_b az2 az2_b nbias pbias en above hi_below vin 0 cmp_pair
xcmp_lo  in vref_lo live1 live2 az1 az1_b az2 az2_b nbias pbias en lo_above below vin 0 cmp_pair

* pump for the comparator bias, gate held at its full-load level
xpump    above below en vref vg nbias pbias start vin 0 charge_pump
vgate    vg 0 {vdd - 0.85}

* wire loads as in the top level
cw_vref_hi vref_hi 0 20f
cw_vref_lo vref_lo 0 20f
cw_live1   live1   0 20f
cw_live2   live2   0 20f
cw_az1     az1     0 20f
cw_az1_b   az1_b   0 20f
cw_az2     az2     0 20f
cw_az2_b   az2_b   0 20f
cw_nbias   nbias   0 20f
cw_pbias   pbias   0 20f
cw_above   above   0 20f
cw_below   below   0 20f

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------

* Offsets of the input from the middle of the two taps, which start-up
* kicks move by several mV at ss_cold. First 20 mV steps out of the dead
* zone and back, each at two clock phases once the bias has settled from its
* enable kick, then a ramp through each threshold at 67 mV/us, and last
* returns into the dead zone at 0.35 V/us, the slope of a step recovery, each
* at two clock phases.
vshift   shift 0 pwl(
+ 0      0m
+ 1030n  0m    1031n  20m
+ 1080n  20m   1081n  0m
+ 1130n  0m    1131n  -20m
+ 1180n  -20m  1181n  0m
+ 1280n  0m    1281n  20m
+ 1330n  20m   1331n  0m
+ 1380n  0m    1381n  -20m
+ 1430n  -20m  1431n  0m
+ 1500n  0m    1501n  4m
+ 1800n  24m   1801n  0m
+ 1850n  0m    1851n  -4m
+ 2150n  -24m  2151n  0m
+ 2200n  0m    2201n  -25m
+ 2260n  -25m  2346n  5m
+ 2376n  0m    2377n  25m
+ 2437n  25m   2523n  -5m
+ 2553n  0m    2554n  -25m
+ 2663n  -25m  2749n  5m
+ 2779n  0m    2780n  25m
+ 2890n  25m   2976n  -5m
+ 3000n  0m    )
bin      in_src 0 v = 0.5 * (v(vref_hi) + v(vref_lo)) + v(shift)
rin      in_src in 1

.control
set num_threads=1
save in vref_hi vref_lo shift clk phi1 phi2 az1 az2 above below
tran 0.2n 3u 0 1n
set wr_singlescale
set wr_vecnames
wrdata comparator.dat in vref_hi vref_lo clk phi1 phi2 az1 az2 above below
.endc

.end
