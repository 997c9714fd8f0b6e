# div2_cml: self-oscillation of the latch pair at small clock amplitude

**Seen.** With tracking and holding pairs equal (3 um, load 1.45 kohm, tail
300 uA), the divider failed at 0.5 V differential peak in 9 of 12 cases
(tt, ss_hot, ff_cold x 2.9 and 3.6 GHz x IREF_DIV 10 and 20 uA): at 20 uA Q1 - Q1B
crossed every ~160 ps, a free-running ~6 GHz oscillation that the 0.25 V
single-ended clock could not pull (D2/fin ratios of 0.36 to 0.90); at 10 uA and
ss_hot the latches followed the clock without deciding. With a 1 um clock pair
the steering was also incomplete at 0.25 V single-ended.

**Cause.** When the clock sits at its crossing, both pairs of a latch conduct;
with the tracking pair as strong as the holding pair the two latches form a ring
that oscillates by itself far above 1.6 GHz. A weak tank signal then only
modulates that ring.

**Fix.** Holding pair 2.5 x the tracking pair (5 um against 2 um), so a latch
stays bistable at the clock crossing; tail 14 x the diode (210 uA at 15 uA) with
a 1.95 kohm load (0.41 V swing), which slows the latch; clock pair 2 um
(~5 fF a tank node). Afterwards all 24 cases divide (the 12 above at 0.4 and at
1.25 V differential peak).

**Run.** Scratch sweep of the block alone over the three corner headers
(/work/hdr/*.spice), 12 ns transients, load 6 fF a output; the divider bench's
div_span_ok (benches/div_steps.sp through the chain) repeats the 0.5 / 1.25 V,
2.9 / 3.6 GHz, 10 / 20 uA corners at every corner.
