Late onset of the droop assist
==============================

The droop half of ``transient_assist`` must put about 7 pC on vg before the output reaches its minimum, which comes
about 11 to 13 ns after the start of a 10 ns load edge at ff_hot. Its detector is a current comparison: the
reference side of an nfet pair is mirrored twice onto ``dy`` against three bias units, and only the excess drives
the output mirrors. The excess is a few microamps at most, and ``dy`` carries the gates of the output mirror, so it
takes 6 to 9 ns to rise once the output has crossed the threshold. In every full-circuit run below the sink from
vg reached 0.1 mA only after the minimum. The assist then shortens the recovery from about 500 ns to about 80 ns,
but it lowers the undershoot mainly through its source into vout.

The detector cannot simply be made faster. A larger tail or a larger reference current costs idle current, which is
bounded at 10 uA for both halves at typical. Smaller loads are faster but match worse: at ff_hot the 30 mismatch
samples of the assist bench gave a sigma of 9.6 mV for the droop threshold with loads of 2 um by 1 um, so for a
margin of 5 mV at three sigma the threshold would have to sit about 35 mV below the lowest steady-state output of
1.167 V, and a lower threshold answers later still.

Three detectors were run in the step bench at ff_hot (``signoff sim`` on the extracted core, worst of the four
clock phases). Without the assist the same bench gave 241.5 mV.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Detector loads, input pair, droop threshold at ff_hot
     - Undershoot (mV)
     - Charge on vg before the minimum (pC)
     - Recovery (ns)
   * - 1
     - pfet_01v8_lvt 2 um by 2 um, 10 against 8, 1.148 V
     - 233.8
     - 0.53
     - 81.7
   * - 2 (built)
     - pfet_01v8_lvt 2 um by 1 um, 20 against 14, 1.150 V
     - 224.0
     - 0.59
     - 82.8
   * - 3
     - as attempt 2 with 20 against 8 and 1 Mohm output pull-ups, 1.127 V
     - 233.5
     - 0.36
     - 64.4

Attempt 3 also left the output 0.66 mV past VrefH after its return in one phase, so the project row
``overrun_margin`` failed. The 1 Mohm pull-ups return the output mirrors' gates slowly, so the source into vout and
the sink from vg likely go on in weak inversion after the half has turned off. Attempt 2 is built.

Two faster detectors were tried only on the assist bench's forced dip at ff_hot (1.2 V to 0.975 V in 13 ns), where
the sink reached 0.1 mA at 33.5 ns in attempt 1. Mirror loads of 16 um by 2 um with a 1.8 pF coupling capacitor
from vout onto the reference diode gave about the same onset, because the loads stay in moderate inversion and a
170 mV gate step raises their current only five times. A second mirror driven from vout through a 3.2 pF capacitor
onto a diode biased in weak inversion moved the onset about 1.5 ns earlier, but its standing current raised the
droop threshold at ff_hot to 1.169 V, above the lowest steady-state output, and it was not kept.

A detector that answers within about 3 ns needs a standing bias of tens of microamps, or a path fed by the slope of
vout, which would also act on the slow fall after a release. The row ``undershoot`` stays in ``signoff/pending``
with the 224.0 mV of attempt 2, and the droop threshold's margin at three sigma stays there too.
