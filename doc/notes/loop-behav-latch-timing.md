# Behavioural latches: edge times set by the simulator's steps

**Failure.** With the trimmed presets the behavioural loop (loop, tt, all
behavioural) still jumped by 3 to 5 ps in single cycles, where the step gear moves
1 ps a cycle and the fine sigma-delta 0.5 ps. A run with the tank voltage written
out showed the tank's 32-cycle period exactly as the codes set it, and the delay from
the tank's zero crossing to FB's rise wandering from 28.3 to 34.5 ps. The detector
also held the loop about 2.5 ps off (FB early), and REF's edge met FB 1.65 ps off
after the alignment.

**Cause.** Each latch was a state node that followed its input with a 3 ps time
constant and regenerated while holding. With steps of up to 5 ps the trapezoidal
rule cannot follow a 3 ps exponential, so each latch's delay depended on where the
time points fell; the four ripple stages added these errors up. The detector's
tracking sampler lagged FB by its time constant (the 2.5 ps offset), and FB's 3 ps
edges left linear interpolation of its crossing 1 to 2 ps off.

**Fix.** The dividers' outputs are algebraic functions of their clocks:
Q = (1 - W) S + W M, with W the clock's smooth level and the states S and M moved
only while their weight in Q is nil; an edge then follows the tank's zero crossing
by algebra. The detector integrates FB's level over REF's 50 ps ramp, a window
symmetric about REF's crossing, and takes the sign; FB leaves through 2 kohm (edges
of about 30 ps). The run that follows is row 0 of the HAWTC note, Loop swaps.
