# Noise: a pass gate's current counted against the edge it loads

**Failure.** The noise-charge estimate of the divider's output flop node OA gave
0.26 ps, twice its value at a later FB edge, and the divider total came to 0.45 ps
(noise.div_jitter, tt).

**Cause.** The estimate divided the noise charge by the net current of the devices
on the node at its crossing. The path-select pass gate from OA to MA carries MA's
charging current the other way, so the net current was half of what the flop's
pull-down drives.

**Fix.** The current that drives the edge is the sum of the device currents in the
edge's direction. A pass gate to the next node counts as load, and its noise
still counts. OA came to 0.13 ps and the total to 0.34 ps (noise.div_jitter, tt).
