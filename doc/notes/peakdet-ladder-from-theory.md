# Peak detector: ladder taps sized from the weak-inversion estimate

**Seen.** Deck `peakdet_trip.sp`, tt, first ladder (taps 23.5 mV apart, sized for a
coupling ratio of 0.94 and weak-inversion followers): the trip sat 10 % to 20 %
away from the target, S - R crossed zero outside 0.94 to 1.06 of the target at
AT = 8 (S - R = -25 mV at 1.02).

**Cause.** The gate side of the coupling capacitor carries the follower's gate
capacitance (large near the peaks) and the bias resistor's: the gate swing was 0.86
to 0.89 of the tank's (50 fF coupling, 0.9 V, the three corners), not 0.94; and the
followers conduct near the peaks in
moderate inversion, where the peak-to-mean correction is not the weak-inversion
one. The slope of S against the amplitude was 0.28 at AT = 0 and 0.33 at AT = 15
instead of 0.47.

**Fix.** The taps are set from the measured S(A) and R(GR) at tt, nominal devices:
the bottom, the step (20.6 mV at 1.8 V in the block now) and the top of the
ladder, by two passes of the trip run after each change of the followers or the
replica. Result at tt (detectors bench): -0.4 %, +0.2 %, -1.2 % at AT = 0, 8, 15.

**Now.** The ladder takes a bandgap-type current (note on the target and the
supply), and every tap segment was lengthened by the same factor, so the bottom and
the step keep their ratio: trip at AT = 0, 8 and 15 +0.65, -0.24 and -2.04 % at tt
(`blocks` of 2026-12-25).
