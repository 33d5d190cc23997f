Delay lines drawn as resistor segments
======================================

The first layout of ``phase_gen`` drew each delay resistor as straight res_high_po_0p35 segments joined by li1 at
their heads: 12 segments of 10 um for each gap line and 30 of 11 um for each auto-zero line. LVS merged them into
the schematic's single devices, but the extracted netlist simulates every segment as its own kit device. The kit
model adds 590 ohm of contact resistance and the capacitance of two 2.08 um heads to each instance, so a 330 um line
gained 29 contact resistances (about 17 kohm, 5%) and 29 extra pairs of heads.

The auto-zero pulses of the extracted layout were far wider than those of the schematic. The table below gives
az1_ns from ``signoff run signoff/phase_gen.toml`` (extracted layout) and from
``signoff sim signoff/phase_gen.toml phases --corner CORNER --schematic``.

========================================  ======  =======  ======
Netlist                                   tt      ss_cold  ff_hot
========================================  ======  =======  ======
schematic                                 14.4    21.4     10.9
layout, 30 segments                       24.6    34.7     19.7
layout, 30 segments, ends at the stages   23.1    32.7     18.3
layout, one folded device                 18.1    26.4     14.1
========================================  ======  =======  ======

Moving the sensed ends of the auto-zero lines next to their stages shortened those routes but gained little. Each
line is now one res_high_po_0p35 folded into legs that are joined by poly bends (``folded_resistor`` in
``layout/draw.py``), and Magic extracts it as one device. Magic reports its length as the sum of the legs less 0.1 um
for each bend, so the legs are 10.09 and 11.095 um, which extract as l = 119.98 and 329.95 um. The remaining
difference from the schematic comes from the extracted wiring and device areas, which the schematic no longer
estimates.
