# rtl: the fallback loop never declared lock

**Failure.** In tb/hawtc_seq_tb.sv the case with an unreachable amplitude target fell
back to class-B, entered ACQUIRE on the nearest band and stayed there: LOCK never rose
in 8000 cycles, while the same loop in class-C locked after 518 cycles.

**Cause.** The lock test read "the integer part moved at most 2" as the span between
its lowest and highest value over the window. In high gear the integrator swings by
about one fine unit each way, and no window passed: a trace sampled every 50 cycles
already showed the integer part from 43 to 45, at the edge of the bound.

**Fix.** The window compares the integer part at its end with its value at its start,
which still rejects a ramp of more than 2 units over the window. Both cases then
locked (cold start after 2533 cycles, fallback after 2581).
