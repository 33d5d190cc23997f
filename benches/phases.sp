* VASHI phases bench: non-overlap gap, auto-zero widths and supply current of phase_gen

* ==============================================================================
* phases.sp  phase generator on its comparator loads
* ==============================================================================

.include sources.inc

* enable at 0.2 us, 1 ns edge, 50 ohm
ven    ensrc 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren    ensrc en 50

* block under test behind its own supply ammeter
vipg   vin vin_pg 0
xdut   clk en phi1 phi1_b phi2 phi2_b az1 az1_b az2 az2_b live1 live2 vin_pg 0 phase_gen

* ------------------------------------------------------------------------------
* Loads of the two comparator pairs
* ------------------------------------------------------------------------------

* Each pair holds comparators A (az1) and B (az2), and its above and below
* gates take live1 and live2. The phi nets go no further than the block.
xdly_a1  az1 0 0 vin vin dly_a1 sky130_fd_sc_hd__dlygate4sd3_1
xdly_a2  az1 0 0 vin vin dly_a2 sky130_fd_sc_hd__dlygate4sd3_1
xdly_b1  az2 0 0 vin vin dly_b1 sky130_fd_sc_hd__dlygate4sd3_1
xdly_b2  az2 0 0 vin vin dly_b2 sky130_fd_sc_hd__dlygate4sd3_1
xrst_a   0 az1   0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrst_b   0 az2   0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xh_a     0 az1   0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh_b     0 az2   0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdum_a   0 az1_b 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdum_b   0 az2_b 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhi_ab   live1 0 live2 0 0 0 vin vin hi_ab sky130_fd_sc_hd__a22o_1
xhi_be   live1 0 live2 0 0 0 vin vin hi_be sky130_fd_sc_hd__a22o_1
xlo_ab   live1 0 live2 0 0 0 vin vin lo_ab sky130_fd_sc_hd__a22o_1
xlo_be   live1 0 live2 0 0 0 vin vin lo_be sky130_fd_sc_hd__a22o_1

* wire between the blocks
cw_phi1    phi1    0 20f
cw_phi1_b  phi1_b  0 20f
cw_phi2    phi2    0 20f
cw_phi2_b  phi2_b  0 20f
cw_az1     az1     0 20f
cw_az1_b   az1_b   0 20f
cw_az2     az2     0 20f
cw_az2_b   az2_b   0 20f
cw_live1   live1   0 20f
cw_live2   live2   0 20f
cw_clk     clk     0 20f
cw_en      en      0 20f

.control
set num_threads=1
save clk phi1 phi2 az1 az2 vin i(vipg)
tran 0.1n 2.1u 0 0.2n

* ------------------------------------------------------------------------------
* Gap over both edges, ten periods from 0.6 us
* ------------------------------------------------------------------------------

meas tran supply avg v(vin) from=0.6u to=2u
let half = supply / 2
let gap = 1
let edge = 1
while edge <= 10
  let start = 0.55e-6 + (edge - 1) * 100e-9
  let fall1 = 0
  let rise2 = 0
  let fall2 = 0
  let rise1 = 0
  meas tran fall1 when v(phi1)=$&half fall=1 td=$&start
  meas tran rise2 when v(phi2)=$&half rise=1 td=$&fall1
  meas tran fall2 when v(phi2)=$&half fall=1 td=$&rise2
  meas tran rise1 when v(phi1)=$&half rise=1 td=$&fall2
  if (fall1 = 0) | (rise2 = 0) | (fall2 = 0) | (rise1 = 0)
    let gap = -1
  end
  if (rise2 - fall1) < gap
    let gap = rise2 - fall1
  end
  if (rise1 - fall2) < gap
    let gap = rise1 - fall2
  end
  let edge = edge + 1
end
let gap_ns = gap * 1e9
echo "gap_ns = $&gap_ns"

* ------------------------------------------------------------------------------
* Auto-zero widths and supply current
* ------------------------------------------------------------------------------

meas tran az1_w trig v(az1) val=$&half rise=1 td=1.5u targ v(az1) val=$&half fall=1 td=1.5u
meas tran az2_w trig v(az2) val=$&half rise=1 td=1.54u targ v(az2) val=$&half fall=1 td=1.54u
meas tran ipg avg i(vipg) from=0.6u to=2u
let az1_ns = az1_w * 1e9
let az2_ns = az2_w * 1e9
let i_phase_ua = ipg * 1e6
echo "az1_ns = $&az1_ns"
echo "az2_ns = $&az2_ns"
echo "i_phase_ua = $&i_phase_ua"
.endc

.end
