Logic state lost in full-circuit runs
=====================================

The comparator windows and the pump's start-up latch were first held in kit flip-flops (dfrtp). In schematic
full-circuit runs at the default tolerances with gear integration, those flip-flops changed state with no valid
clock edge:

- in a step run at tt, the second flip-flop of the phi1 window chain switched about 54 ns after the edge that
  should have set it, as its clock fell, so comparator A went live one phase before comparator B. ``below`` fell
  in the gap between their windows, which cleared the start-up latch 0.33 us after enable, and the output stayed
  near -90 mV;
- in a hold run at ss_cold, the phi2 chain showed the same early switch;
- in an enable run at tt with ``en`` at 512.5 ns, the last flip-flop of a chain lost its state for half a clock
  period, with the same result.

A nor-gate latch in the pump that replaced its flip-flops then also flipped, within one 0.25 ns time step, while
none of its inputs moved. The same deck with reltol = 1e-4, with a 0.1 ns largest step, or with first-order gear
kept the latch, so the flips come from the integration of nodes that carry little more than gate capacitance. The
tighter settings cost two to six times the run time.

The windows are now counted by a two-phase chain of nor set-reset latches in ``phase_gen``. Each latch sets while
its phase is high and the latch before it is already set, and both windows open on the last one (``both``), so they
always overlap. The start-up latch in ``charge_pump`` is two nor latches (armed by ``dn`` high, cleared by ``dn`` low
after that or by ``up``). Each latch node carries a 32 fF MIM capacitor, and with them the enable run at 512.5 ns
keeps the latch at the default tolerances. The enable synchroniser is still two kit flip-flops.
