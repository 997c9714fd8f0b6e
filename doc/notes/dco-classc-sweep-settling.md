# DCO bench: the amplitude sweep read class-B before its tail had settled

**Failure.** The first dco.amp_sweep stepped both classes upwards with 15 ns per
code. Class-B at tail code 40 read a 0.617 V tail and 3.74 mA after a step from
code 24. Settled, it gives about 0.67 V and 4.29 mA, so its amplitude per mA was
off by about 1 % (dco.amp_sweep, tt), which is as large as the difference between
the classes.

**Cause.** After a tail step the DAC's current drifts for tens of nanoseconds
with its gate line, and class-B's tail has to climb about 0.2 V on 12 pF.

**Fix.** The comparison code gets 25 ns, the class switch 30 ns, and class-B runs
from the top code down. The figure per mA is the ratio of amplitude to the
current measured in the same window, which follows the drift.
