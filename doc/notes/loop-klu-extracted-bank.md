# The loop deck's latency run stalled under KLU with the drawn coarse bank

**Failure.** In the clean-clone CI run on 0f04c0c, with both banks extracted, the
loop bench's latency run (31 ns) was still going after 37 CPU minutes at tt and 41
at ff_cold, against 101 and 161 s on the schematic banks.

**Cause.** That run's deck (build/signoff/hawtc/spec/loop/tt/loop/loop_latency.sp
of the CI clone), cut to 2 ns and run alone with `rusage all`:

| deck, 2 ns | solver | Newton iterations | time points | analysis, s |
|---|---|---|---|---|
| both banks extracted | KLU | 27119 | 853 | 108.4 |
| both banks extracted | Sparse (the default) | 1522 | 450 | 7.3 |
| schematic banks | KLU | 1536 | 453 | 8.4 |
| schematic banks | Sparse | 1536 | 453 | 8.9 |
| fine extracted, coarse schematic | KLU | 1541 | 452 | 7.1 |
| coarse extracted without its wiring capacitors | KLU | 1591 | 461 | 5.9 |
| coarse: only the capacitors from TP or TN to its gates | KLU | 40110 | 1161 | 148.9 |
| coarse: only those from TP or TN to its plates | KLU | 38499 | 1152 | 152.3 |
| coarse: only TP-TN, TP and TN to the rails, or the rest | KLU | 1553 to 1574 | 452 to 460 | 5.5 to 6.8 |
| coarse: one of those capacitors alone (TN-g5 or TP-xu5_a) | KLU | 1566, 1571 | 457, 459 | 6.7, 6.4 |

KLU, which ngspice refactors on the first pivot order, needed about 32 Newton
iterations a time point once the coarse bank's wiring coupled the tank nodes to its
gate or plate nodes; Sparse needed 3.4, as both did on the schematic banks. The DCO
tuning deck of the blocks bench (dco_measure, tt, 40 ns, same extracted banks)
took 26196 iterations under KLU and 26018 under Sparse, and the loop bench's lock
deck at tt (the same banks, cut to 4 ns) 2996 under KLU and 2997 under Sparse: of
the decks tried, only the latency run meets it. Why KLU does so was not found.

**Fix.** The loop deck runs with ngspice's default solver. The whole 31 ns latency
deck under Sparse: 22673 iterations, 6627 time points, 142 s of analysis.

**Now.** KLU with full partial pivoting (`pivrel=1`) takes the latency deck at
Sparse's iteration count, so the loop deck runs on it. Pairs run side by side on
2026-12-24 under a load of about 20: the tt lock deck over 52 ns took 38153
iterations under both and 294.6 against 384.1 CPU seconds, with FB - REF at each
REF edge and the tank's frequency identical to the printed digits; the ss_hot
latency deck 17697 iterations under both, 118.9 against 179.5 s; the ff_cold latency
deck 30997 against 30924 iterations, 249.4 against 339.7 s, FB - REF 0.6 fs apart and
the frequency that the fine trim reads 1.3 kHz apart (0.004 of a fine unit). At its
default pivot tolerance KLU still stops the ff_cold latency deck with "timestep too
small" within 2 ns.

**Not in effect.** The bench never picks KLU: `solver()` in the loop bench looks for
a comment line naming a behavioural view in the cells file, and the header that the
bench writes into every cells file ("behavioural views of none") matches it. Since
012278a, which brought in this selection, the loop decks have run on the default
solver: the operating-point deck of the loop bench in the clean-clone CI run of e4bee99 at tt has
`.options method=trap` alone and its log reads "Using SPARSE 1.3". The pairs above
were run outside the bench. The selection is not mended yet, so the cut of a
quarter a deck is not in the loop bench's figures.
