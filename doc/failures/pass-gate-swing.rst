Gate swing of the pass device
=============================

The undershoot budget assumed a slope factor n of 1.40 to 1.43 for pfet_01v8. The kit's models give about
145 mV per decade at 27 C and 160 to 200 mV per decade at ff_hot for the current densities of a pass device
(0.01 to 1 uA/um), which is n of 2.1 to 2.5. The ideal slope appears only below about 0.001 uA/um. The gate swing
dVg from 0.5 to 10 mA is therefore about 195 mV at tt and 247 mV at ff_hot, nearly independent of the width.

With the gate floating, the undershoot is close to dVg/(eta + s), where s is the drain-voltage term dVsg/dVsd at
constant current (0.068 at L = 0.18 um, ff_hot). The specification's 200 mV at ff_hot would need eta of 1.16 for
any device up to about 30 mm wide, which no coupling capacitor gives. Wider devices need about 1 nF of MIM and
3 to 5.6 us of pump recovery.

Three sizings were simulated with the pass stage alone (schematic, 200 pF, a 0.5 to 10 mA step with a 10 ns edge,
gate floating from its 0.5 mA operating point). This study bench was run outside CI and is not part of the
project.

.. list-table::
   :header-rows: 1

   * - Pass device and Cc
     - Undershoot tt / ss_cold / ff_hot (mV)
     - Pump charge at 60 uA (ns)
   * - L = 0.18 um, 15 mm, 151 pF
     - 200.7 / 157.1 / 251.7
     - 609
   * - L = 0.18 um, 7.5 mm, 151 pF
     - 194.9 / 154.4 / 246.8
     - 595
   * - L = 0.3 um, 20 mm, 303 pF
     - 196.1 / 158.0 / 225.8
     - 1038

The second sizing is built, because it gains margin at tt at no cost in area or recovery. The undershoot at
ff_hot stays above the specification's 200 mV and is listed as unmet in ``signoff/pending``. The lever left is
outside the pass stage, an extra gate charge of about 7 pC during the first 20 ns of the droop, which would be a
change of the architecture.
