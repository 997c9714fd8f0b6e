# div2_cml: a perfectly symmetric latch stays balanced in simulation

**Seen.** With the headroom fixed, a transient from the operating point still
showed Q1 = Q1B (to 5 mV) for the whole run at 3.2 GHz, 0.9 V differential peak.

**Cause.** TP and TN start at their crossing (sin(0) = 0), so the operating point
is symmetric. A symmetric circuit driven symmetrically keeps that symmetry in a
simulator, and the divider never picks a state. Silicon's noise and mismatch
break it at once.

**Fix.** The benches start the master latch decided with an initial condition
(see div-cml-equal-loads, which replaced a longer load resistor).

**Run.** 12 ns transient of the block alone, tt, 3.2 GHz, 0.9 V, IREF_DIV 15 uA
(scratch deck while designing).
