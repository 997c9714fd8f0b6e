# Start-up run: the tail DAC came up tens of microseconds after EN

**Failure.** The first start-up run, on the core without an EN port (tail code 32
in class-B from EN, tank held still), gave the DAC's current within 1 % of its
final 3.22 mA only 31.1 us after EN at tt, with vgf 687 mV short of its final
1.348 V at the end of BIAS (1 us). At ss_hot the current still moved by 1.4 % over
the last 4 us of a 40 us run, so the run could give no time there (the blocks
bench's start-up part on 456526e, tt and ss_hot).

**Cause.** The DAC's gate filter (about 210 k against 20 pF) starts from 0 V at EN
and only the copy follower's gate hangs on it, so vgf rises with a 4.4 us time
constant and the units conduct only once vgd passes their threshold.

**Fix.** The core's precharge of vgf from EN, its hold released once vgf has
settled. With it (the blocks bench's start-up part alone on ecee55a at tt and
ff_cold, on 68ba00e at ss_hot) the current is within 1 % at 0.995, 1.30 and 0.74 us at tt, ss_hot
and ff_cold, and vgf is within 0.116, 0.069 and 0.205 mV of its final value at the
release (1.24, 1.77 and 0.88 us). The class-C gate bias's settling after the class
switch grew from 1.61 to 6.63 us at tt with the new filter (note on the class-C
gate bias).
