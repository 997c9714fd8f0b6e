# Peak detector: NMOS-input comparator at 0.5 V common mode

**Seen.** Deck `peakdet_trip.sp` (first form, amplitude ramp per AT code), tt: at
AT = 0 AHI read 1 on every REF edge while S < R (S = 0.499 V, R = 0.500 V at 0.92
of the target); at AT = 15 it read 0 with S - R = +2.5 mV.

**Cause.** The followers' source node S and the replica's node R sit one
gate-source voltage with body effect (0.75 to 0.85 V) below the gates: 0.45 to
0.85 V over the AT range. An NMOS StrongARM pair with 0.5 V on its gates barely
conducts, and the decision came from the latch's own imbalance, not from S - R.

**Fix.** A StrongARM with a PMOS input pair (8/0.5), a PMOS tail clocked by CLK's
inverse, NMOS discharge of its nodes; its outputs rise, equal buffers and a NAND SR
latch follow. The trip run then found AHI in agreement with the sign of S - R at
every level over 2 mV at all three codes.
