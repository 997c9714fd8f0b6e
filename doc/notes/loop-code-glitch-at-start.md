# Every loop run started with its codes at 0 for tens of picoseconds

**Failure.** With the settling run cut from 153 ns to 63 ns and the step at 6.25 ps,
the latency run (loop, tt) measured the DCO 213, 119 and 82 kHz above 3.199 GHz over
its first three REF periods: still falling 10 ns after the start, so the trimmed
preset missed the frequency of the run's last 20 ns by 40.3 kHz and the bench stopped
at its 30 kHz limit. The run's record showed CF and CP at 0 units at its first point,
reaching their presets 50 ps later, and 742 mA drawn from VDD at the first step.

**Cause.** Every loop run starts from a stored state under uic. A dac_bridge starts
at its low level under uic whatever its input, and d_cosim sends its outputs one step
after the start, so each code, TAIL and EN fell to 0 and ramped back over 50 ps: the
coarse bank, the tail current and the bias dropped out for a moment and the tank's
amplitude, and with it its frequency, recovered over tens of nanoseconds. The
153 ns settling run had been long enough to hide this.

**Fix.** In the loop deck each output whose preset is 1 leaves its bridge on its own
node and reaches the block through the larger of that node and a level held at VDD
for the first 100 ps (loop.py, logic_instance). The figures of the following run are
in the HAWTC note, Loop runs with the trip.
