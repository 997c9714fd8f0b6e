# DCO presets: the first search extrapolated seven fine codes

**Failure.** The first dco.find_presets took its band model from per-bit shares
measured at CC = 0 (the top of the range, 1.25 V of amplitude at tail 40), then
measured only the two CF codes its model put around 3.2 GHz (26 and 27). The
model was off by about 2 MHz at CC = 31, the two codes did not bracket 3.2 GHz,
and their difference (240 kHz, taken between a segment still drifting after the
start and the next) was used to extrapolate seven codes to CF = 33 (dco_tune.sp
through dco.find_presets, tt).

**Cause.** Frequency depends a little on amplitude, and the amplitude at CC = 0
is far from the centre's; a single code pair carries the start-up drift into
the step.

**Fix.** The model is taken around the centre code set (each coarse bit toggled
from CC = 31, the fine span at CC = 31), then seven CF codes around the estimate
are measured directly between two segments at the same code, whose difference
removes the drift linearly; the preset is interpolated between the two measured
codes that bracket the target, and the function fails when none do. At tt it
gave CC = 31, CF = 28 and 150/4096, 3.200015 GHz at CF = 28 (dco.find_presets,
tt).
