# Describing function: the Gnr form missed I1/A on 512 angles

**Failure.** The blocks bench cross-checks its two forms of the core's describing
function, I1/A and Gnr[0] - Gnr[2], and stops when they differ by more than 2 %.
On the sweep's own grid (-1.8 to 1.8 V in 20 mV steps) and a pair that switches
within about 10 mV (-I0 tanh(v / 10 mV)), the Gnr form sampled on 512 angles a
cycle missed the quadrature's I1/A by 3.6 % at 1.30 V, 2.0 % at 1.40 V and 0.6 %
at 1.50 V. I1/A on the same 512 angles stayed within 0.002 %, so a correct run
with a sharply switching pair could have been stopped by the bench's own check.

**Cause.** di/dv of such a pair, taken on the sweep's grid, is a pulse six steps
wide around v = 0, which A cos(theta) crosses in 0.12 V / A of a radian. On 512
angles (12 mrad apart) the pulse holds six samples at 1.5 V, and their sum moves by
percents with where they fall on it, which changes with the amplitude.

**Fix.** The Gnr form takes 4096 angles a cycle (`N_THETA_GNR`); I1/A and the
cycle mean keep 512. On the same pair and grid the Gnr form is now within 0.11 %
of I1/A from 0.5 to 1.8 V, its largest miss at 1.8 V. A test holds it within 1 %
of the quadrature at 1.5 V and from 1.30 to 1.70 V, and shows that the same form
on 512 angles misses by more than 1 % in that span.
