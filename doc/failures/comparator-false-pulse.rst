False below pulses at ss_cold
=============================

In a full-circuit step run at ss_cold, with the output resting 5 to 6 mV inside vref_lo after the step, ``below``
gave full-swing pulses of 1 to 2 ns at phase edges, eleven in a 14 us run, and the output crept up by about 0.8
mV/us. ``step_ctrl`` ends a count on a rise and fall of ``below``, so such a pulse would also end a test-mode count.

Each comparator had one second stage, held low through auto-zero, and ``below`` was its inverse. At each unmask the
held-low stage therefore showed the asserted level of ``below`` until its current-source load had lifted the output
out of the hold. With the input a few mV inside the zone the first stage drives that stage only weakly, and at
ss_cold, with the corner's own bias of 0.71 uA a unit and an auto-zero pulse of 26.4 ns, the lift took longer than
the gap between the phases. The hold bench had not seen it, because its rig fed the pairs an ideal 1 uA and held its
input 10 mV inside each threshold.

Holding the single stage high instead moved the fault to ``above``, with 21 pulses at the 1.205 V hold of the hold
bench. It was not kept. Each output now has its own second stage, held at its inactive level through auto-zero:
``out`` (above) is held low by the az switch and ``outh`` (below, through an inverter) is held high by a pfet on
azd_b. A decision at small overdrive then only asserts late and never shows the asserted level at an unmask. The
drawn pair grows from 976 to 1,249 um2, and its DRC and LVS pass.

The comparator rig of the hold and offset benches now biases the pairs from a copy of the pump's reference chain,
and the hold bench holds its input 5 mV inside each threshold (7.5 mV at 125 C, where the pairs' own trip lies about
4.4 mV inside the zone) and counts pulses of any width on both outputs. Runs of the hold bench by ``signoff sim``
with the extracted pair and phase generator:

.. list-table::
   :header-rows: 1

   * - Circuit
     - Corner
     - False pulses
   * - one second stage held low (commit 1e9bfeb)
     - ss_cold
     - 37
   * - two second stages (commit 2943f2b)
     - ss_cold
     - 0
   * - two second stages (commit 2943f2b)
     - ff_hot
     - 0
