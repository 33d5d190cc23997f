* ==============================================================================
* ldo_rig.inc  sources, enable and output capacitor around the LDO
* ==============================================================================

.include sources.inc

* KLU in the full-circuit decks, about a third less CPU
.option klu
.include ../circuits/vashi_ldo.spice

* en rises at ten through 50 ohm
ven  ensrc 0 pwl(0 0 {ten} 0 {ten + 1n} {vdd})
ren  ensrc en 50

xdut vin 0 vout vref clk en load_on above below vashi_ldo
cload vout 0 200p
