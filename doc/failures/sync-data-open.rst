Synchroniser data pin left open
===============================

The first extraction of the drawn ``phase_gen`` (``signoff extract signoff/phase_gen.toml phase_gen``) found 113
nets in the layout against 112 in the schematic. Port vin lacked one nfet_01v8 gate and one pfet_01v8_hvt gate, and
an unmatched net sat at (36.615, 19.9), the data pin of the first synchroniser flip-flop ``sync1``. The schematic
ties that pin to vin, but the layout script had no wire for it, because every other net of the block is routed
between pins and this one ends on a rail.

The pin now rises on met2 to the vin rail of its row and lands there through a via. The planted fault
``tests/faults/phase_gen_missing_contact.patch`` removes that via again, and LVS catches it.
