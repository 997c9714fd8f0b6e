# The lock window catches the end of the step's slew

**Failure.** The behavioural loop (loop, tt, all behavioural) and the same loop with
the transistor bias (loop, tt, --behav all,-bias) slew 1.02 ps a cycle after the
20 ps step at cycle 12 and come within 3 ps at cycles 29 and 31: the first run
passed the lock test with 2.47 ps and a PD run of 4, the second failed it with
4.85 ps at cycle 29 and a run of 5 PD = 1. The loop was the same; only the phase of
its limit cycle at the step differed. The same came back with the transistor
divide-by-2 (3.46 ps at cycle 29) and with the transistor core and coil (4.14 ps at
cycle 29, a run of 7 PD = 1 ending at cycle 35), each time with the loop locked
before the step (HAWTC note, Loop swaps: rows 3 and 10).

**Cause.** The bench's timeline (10 cycles to settle, the step at cycle 12, 28
cycles after it, lock judged over the last 12, cycles 29 to 40) leaves the step gear
16 cycles to slew 20 ps. The step gear moves 16 proportional units of 20 kHz,
320 kHz, 1.0 ps a cycle (HAWTC architecture, Frequency plan: "a 20 ps step slews in
20 cycles"), and the detector's decision reaches the DCO one REF cycle later. The
slew ends near cycle 31 to 33, inside the window, so `locked` rests on where the
limit cycle stood at the step.

**Fix (not taken here: the timeline and the step gear are the plan's).** Any one
of: judge lock over the 10 cycles before the step (the bench prints this as
locked_before_step); run about 8 cycles more (48 in all); or a step gear of about
24 units (1.5 ps a cycle). Until then a failed `locked` with locked_before_step = 1
and a settle count near 20 is this, not a loop fault.
