* ==============================================================================
* cmp_pair.spice  interleaved auto-zeroed inverter comparators
* ==============================================================================

* ------------------------------------------------------------------------------
* One auto-zeroed comparator
* ------------------------------------------------------------------------------

.subckt az_comparator in ref az az_b pbias pcas en_b out out_n vin vss

* input capacitor and plate switches
* 100 fF keeps the reset-switch charge near 0.3 mV and the ref load small
xcin      plate  gate     sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsref     plate  azd_b    ref      vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsin      plate  azd      in       vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The plate moves from ref to in one delay cell after the reset switch opens,
* so the stage never auto-zeroes on part of the input step.
xdly      az vss vss vin vin azd sky130_fd_sc_hd__dlygate4sd3_1
xdlyi     azd vss vss vin vin azd_b sky130_fd_sc_hd__inv_1

* reset switch, lvt nfet with a half-width dummy on the gate side
* gate and out1 sit near 0.7 V, where a regular nfet is below threshold at
* ss_cold and a pfet is off, so only an lvt nfet closes the loop at every
* corner. The dummy takes back the half of the channel charge and the
* overlap charge that the switch leaves on gate when az falls.
xrst      out1   az       gate     vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrst_dum  gate   az_b     gate     vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first stage, 3 uA current-source load on a common-source nfet
* no input pfet in the stack, because it needs about 1.2 V at ss_cold
xe1       top1   en_b     vin      vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1       out1   pbias    top1     vin  sky130_fd_pr__pfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1       out1   gate     vss      vss  sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* second stages at the first stage's current density, so their trip points
* sit on the first stage's auto-zero level
* Each output has its own stage, held at its inactive level through
* auto-zero: out (above) low, outh (below) high. A decision late at small
* overdrive then only asserts late. With one stage held low, below showed
* the held level at every unmask until the starved load had lifted out,
* which at ss_cold took longer than the phase.
* The hold nfet sinks its 2 uA during auto-zero. A supply cut there moved
* the source of the current source and kicked the shared bias.
xe2       top2   en_b     vin      vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2       out    pcas     top2     vin  sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2       out    out1     vss      vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2h      outh   pcas     top2     vin  sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2h      outh   out1     vss      vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* out held low during auto-zero and while disabled
xh        out    az       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhe       out    en_b     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outh held high from one delay into auto-zero, after the mask has fallen,
* until the plate returns to in
xhh       outh   azd_b    vin      vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv      outh vss vss vin vin out_n sky130_fd_sc_hd__inv_1

.ends az_comparator

* ------------------------------------------------------------------------------
* Interleaved pair
* ------------------------------------------------------------------------------

.subckt cmp_pair in ref live1 live2 az1 az1_b az2 az2_b nbias pbias en
+ above below vin vss

xenb      en vss vss vin vin en_b sky130_fd_sc_hd__inv_1

* pbias decoupling to vin, about 0.35 pF at the bias
* Every current source here turns pbias into a second input with unit gain,
* so the kicks of the other pair must be filtered before they reach it.
* The gate sits only a threshold below vin, which leaves the channel in
* moderate inversion at about 70% of its full gate capacitance.
xcpb      vin pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second-stage bias pcas, a local copy of pbias
* The second-stage loads enter triode at every decision and kick their gate
* by about 6 fC, so they hang on a bias that feeds nothing else. 1 uA from
* the nbias mirror into the same diode size as pbias keeps both stages at
* one current density.
xpcas     pcas   pcas     vin      vin  sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncas     pcas   nbias    vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.2 pF at the bias keeps a kick near 25 mV and recovers in about 20 ns
xcpc      vin pcas vin vin sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* comparator A auto-zeroes in az1 and is live in live1, B in az2 and live2
xa        in ref az1 az1_b pbias pcas en_b outa outa_n vin vss az_comparator
xb        in ref az2 az2_b pbias pcas en_b outb outb_n vin vss az_comparator

* outputs
xabove    live1 outa live2 outb vss vss vin vin above sky130_fd_sc_hd__a22o_1
xbelow    live1 outa_n live2 outb_n vss vss vin vin below sky130_fd_sc_hd__a22o_1

.ends cmp_pair
