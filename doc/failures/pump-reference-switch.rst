Pump reference enable switch
============================

The first reference placed an nfet enable switch between the resistor and the diode. At ss_cold its source sat at the diode's 0.72 V with a raised threshold, so it starved the branch and the reference fell from 3.6 to 2.1 uA, which pulled both pump limits below their tolerance. The switch is now a pfet on the vref side of the resistor, where it keeps its overdrive at every corner.
