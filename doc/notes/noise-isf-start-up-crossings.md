# Noise: the ISF fit refused a run for a crossing of the start-up kick

**Failure.** On the core with the 16 x 6 um pair, `noise.isf_fit` stopped the
class-C run with "a crossing is missing or doubled" (scratch run of the noise part,
tt). The 94 rising crossings of TP - TN were regular at 312.6 ps except the first.

**Cause.** The start-up kick at 0.1 ns leaves a crossing of its own at 81 ps,
before the tank runs. The check on missing or doubled crossings took every
crossing of the run, although the fit only spans 1 ns before the first charge
kick to the end.

**Fix.** The check covers the crossings from 2 ns before the first charge kick.
A crossing missing inside that span still fails, and a test feeds start-up
crossings ahead of a good record. The class-C fit then gave Gamma_rms = 0.80 with
a residual of 6.4 fs (same run).
