Second-stage kicks on pbias at ff_hot
=====================================

In the schematic offset run at ff_hot, the decisions of one comparator fell back to low while the input ramp was
still rising, a few millivolts past the first trip, so the offset script could not find one threshold. Saved
waveforms showed pbias stepping by 5 to 12 mV each time a second-stage output reached vin, and back when the hold
nfet pulled it low at auto-zero. A current-source load with no current to carry goes into triode, and the extra gate
charge of the two 2 um by 1 um load devices comes out of pbias. The first stages hang on the same pbias with unit
gain, so the auto-zero level of one comparator was stored with one pbias and read with another.

The second-stage loads now take their gate from pcas, a local 1 uA diode fed from the nbias mirror with 0.3 pF of
its own, and pbias feeds only the first stages. An error on pcas moves the second stage's trip point, which the
first stage's gain divides. Schematic ``signoff sim`` runs of the offset bench without mismatch after the change are monotonic, with thresholds of 3.4 and
3.6 mV at ff_hot, 1.4 and 1.6 mV at ss_cold and 2.4 and 2.1 mV at tt (no mismatch). A larger pbias capacitor (4.4
pF) was tried first and did not stop the steps, and by hand estimate it would have slowed pbias at enable to
about 4 us.

The pbias and pcas decoupling pfets of these runs had their gate on vin and their drain on the bias, so they were
off and gave only junction and overlap capacitance. They now have their gate on the bias and give about 0.35 and
0.2 pF, which a short ngspice run of the two devices measured at the three corners. The extracted pair with them
gives thresholds of 2.35, 1.61 and 6.11 mV at tt, ss_cold and ff_hot (``signoff run signoff/cmp_pair.toml``, no
mismatch).
