Reset switch off at ss_cold
===========================

In the CI offset run of commit d5111e9, ss_cold mismatch sample 8 gave no threshold, because the decisions of
comparator A alternated from one clock period to the next. The reset switch was a minimum complementary pair that
joins gate and out1 near 0.70 V. At 1.62 V and -40 C its pfet half (|Vth| about 1.03 V against 0.69 V of drive)
never conducts, and its nfet half (Vth about 1.00 V against 0.93 V) runs below threshold. With a +2 sigma Vth draw
auto-zero left out1 60 to 225 mV away from gate, so each decision depended on the one before it.

The switch is now an nfet_01v8_lvt of 0.84/0.15 um, which conducts with margin at every corner, with a half-width
lvt dummy on the gate side, clocked by az_b, that takes back the channel and overlap charge. The offset bench prints
the residual out1 - gate at the end of every auto-zero pulse for each comparator. Schematic `signoff sim` runs of the
offset bench (30 mismatch samples a corner) gave a figure for every sample:

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold error, range (mV)
     - Mean + 3 sigma (mV)
     - Largest residual (mV)
   * - tt
     - 1.06 to 2.54
     - 2.54
     - 0.063
   * - ss_cold
     - 0.54 to 1.87
     - 1.87
     - 0.117
   * - ff_hot
     - 2.20 to 4.86
     - 4.86
     - 0.082

The table above is from the schematic pair before its bias capacitors were wired as capacitors. Outside CI, 70
ss_cold mismatch samples (the 30 of CI and 40 more seeds) were run on the extracted pair of commit 5782001
(``signoff sim signoff/vashi.toml offset --corner ss_cold --samples 70``). Every sample gave one threshold, from
1.36 to 2.36 mV (mean plus three sigma 2.45 mV), and the largest residual was 0.25 mV.
