# Clock buffer: latching at small swing

**Failure.** The first cut of `hawtc_clkbuf` (a 1/2 um first inverter, a 3/6 um
second stage, cross-coupled inverters of 1/2 um at the last stage inputs, a third
of the stage that drives them) stopped switching at a 0.50 V differential peak:
CK stayed between 0 and 0.37 V and CKB between 1.70 and 1.83 V. At 0.90 and
1.25 V it switched.

**Cause.** At 3.2 GHz the first inverter's gain was about 1.5, so the second
stage saw only 0.7 V peak to peak; its outputs could not overturn the
cross-coupled pair, which held its state as a latch.

**Fix.** First inverter doubled (2/4 um, gain about 2 into its load) and the
cross-coupling cut to a sixth of the stage that drives it (1/2 um against
6/12 um in the present four-stage chain). The present cell switches a 0.3 V
tank at ss_hot.

**Run.** `benches/clkbuf_duty.sp`, tt, first cut (amplitude steps of 4 ns then).
