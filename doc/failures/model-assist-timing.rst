Timing of the assist in the model
=================================

The first model of the transient assist took each half's currents straight from their static curves, fitted to a
DC sweep of vout on the block alone. In ``signoff sim`` runs of the model bench with that model (commit 47ad501 at
ff_hot, and the same model before its comparator ramp was widened at tt and ss_cold), the model's undershoot less
the transistors' was -10.5 mV at tt, 5.5 mV at ss_cold and -22.5 mV at ff_hot, the last within 2.5 mV of the
row's bound.

A transient of the block alone, with vout driven through a droop at 30 mV/ns and an overshoot, shows why. The droop
half's current starts 1 to 3.5 ns after its static curve would, and at tt and ss_cold it then rises well above that
curve (6.8 mA against 3.8 mA at tt, 2.75 mA against 0.46 mA at ss_cold) after vout has fallen fast. The excess
follows the rate of fall, as the droop detector's feed-forward capacitor from vout onto the reference side of its
pair would give. The release half answers an
overshoot 5 ns late at ff_hot and 20 ns late at tt.

Three forms were fitted to that transient in the model bench's block deck.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Form of each half
     - Result
   * - One pole on both outputs
     - droop fit error 15.4% of the peak at tt, refused by the fit
   * - A delay and one pole
     - droop fit error 14.7% of the static peak at tt and 118% at ss_cold, where the static curve peaks at only
       0.46 mA
   * - A delay and one pole, with a term proportional to the rate of fall of vout
     - droop fit error 14.4% at tt and 64% at ss_cold, not kept

The model now takes a delay and one pole for each half, with the fit's error measured against the larger of the
block's and the static curve's peak. The kick above the static curve is not modelled. In the ``signoff sim`` runs
of the model bench of commit 55d2893 the droop half's fit error was 8.5, 14.1 and 5.1% at tt, ss_cold and ff_hot,
and the model's undershoot less the transistors' was -1.4, 6.0 and -10.7 mV.

The assist's detectors were then given 1 Mohm output pull-ups (commit d885d7d). On the same transient the droop
half's current now starts 6 to 8 ns late and peaks at about half its static curve, and the release half answers
60 to 90 ns late. With delays and poles bounded at 30 ns the release fit failed at ff_hot (error 36%), so both
bounds were raised to 100 ns. The droop half's best fit at tt and ss_cold was then the longest pole, because a
delayed copy of the static curve delivers more charge than the block does. That pole kept the droop current on for
about 100 ns after the output had recovered, and in the runs of commit 10e183f the model overshot to 1.39 V at tt
after the step while the transistors stayed in the dead zone, although its undershoot was within 2.2 mV.

The pole was therefore replaced by a rise time: each output follows its static curve after the half's delay,
rising by at most its own limit in one rise time and falling at once. On the runs of commit 10e183f this form fits
the droop half within 5.7 to 6.9% of the peak, against 9.9 to 12.3% for the pole, and the model no longer
overshoots after the step. The release half still fits poorly (18 to 22%), because the block's shunt stays on for
tens of ns after the output has fallen below its threshold.
