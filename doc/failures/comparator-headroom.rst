Comparator headroom and bias kicks
==================================

The first cut stacked an enable switch, the pbias current source and an input pfet above the nfet of each comparator stage. The kit's pfet_01v8 needs about 1.2 V of source-gate voltage at ss_cold, so at 1.62 V the current source fell into triode and the first stage carried 67 nA in place of 2 uA. Auto-zero then could not settle, the threshold error reached 7.5 mV, and decisions at 10 mV overdrive took up to 64 ns. Both stages are now a current source on a common-source nfet (3 uA and 2 uA at equal current density). Schematic ``signoff sim`` runs of the offset and hold benches of that version decided within the live window at tt and ss_cold, and took 11.5 to 87 ns at ff_hot.

With a current-source load, pbias acts as a second comparator input with unit gain. The supply cut that switched the second stage off during auto-zero moved the source of its current source by about half a volt and kicked pbias, which flipped the other pair and gave 32 false pulses at tt in the hold bench. The cut was removed (the hold nfet sinks the 2 uA during auto-zero) and pbias has a 0.55 pF MOS decoupling capacitor to vin. The enable edge still kicks pbias, and it recovers over a few clock periods, so each comparator becomes valid only after its third masked phase.

That decoupling pfet had its gate on vin and its drain on pbias, so it was off and added only junction and overlap
capacitance. Its gate is now on pbias, which gives about 0.35 pF (``doc/failures/comparator-bias-kick.rst``).
