Start-up latch flipped by integration ringing
=============================================

In the first full-circuit step run with ngspice's default trapezoidal integration, the pump's start-up latch was
cleared at the enable edge, before the output had reached the dead zone. The flip-flops that held the latch were kit
standard cells whose clock is ``dn`` or ``up``, and the ringing of trapezoidal integration on those nets was enough
to clock them. The pump then started on its 1 uA floor. All benches now run with gear integration (``[spice] options
= "method=gear"`` in ``signoff/vashi.toml``), which damps it; the ``enable`` bench steps ``en`` across one clock
period so that a latch cleared early shows as a missed start-up. Those flip-flops were later replaced by nor
latches, because they also lost state under gear integration (``valid-window-race.rst``).
