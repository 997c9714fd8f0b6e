# Loop bench time

**Failure.** The `loop` bench took 47.7, 43.4 and 55.0 minutes at tt, ss_hot and
ff_cold in the clean-clone CI run of 2026-12-22 on 0034b43, over the 30 minutes a
corner that design review R14 asks for, and the whole run took 323 CPU minutes.

**Where the time goes.** A run of the bench at tt on main b629a97 (2026-12-23, beside
the blocks bench at tt) took 1841 s: presets from two DCO-deck runs of 102 and 75 ns
(375 s), the settling run of 63 ns in the loop deck (346 s), the latency run of 31 ns
(169 s), a wait of 133 s for the detector's trip (670 s of its own, beside them) and
the 17-cycle lock run (819 s). The loop deck costs about 4 s a simulated ns, the DCO
deck about 2. The cosimulated logic costs nothing once a run has started: 4 ns
windows of the settling deck with and without the logic took 3321 and 3322 Newton
iterations over 932 and 933 time points. About a fifth of the time points are
rejected at the edges of the dividers, the detector and REF. Under the load of a
whole CI run every deck runs about twice as slowly.

**Attempts.**

1. The 40-cycle loop with the 20 ps step (58 to 77 minutes at tt) was replaced by the
   two-run form: a 17-cycle lock run on transistors from a settled state, the
   40-cycle run staying `make loop` (note on loop runs with the trip).
2. Presets at the loop deck's own step from two shorter DCO-deck runs, the fine code
   trimmed in the settling and latency runs, and the blocks bench's parts on two
   threads (CI run of 2026-12-22 on 0034b43, figures above).
3. The band estimate alone from the DCO deck (its first run), the presets from one
   code-stepped transient in the loop deck after 30 ns of settling (93 ns in all,
   which replaces both the DCO deck's second run and the settling run), the detector's
   trip started after the band estimate, and its coarse sweep cut from 13 to 7
   offsets over +-12 ps (the trip lies within -5 to -1 ps at the three corners). At tt
   the bench took 1675 s with the other two corners running beside it: band estimate
   220 s, stepped run 391 s, latency run 95 s, no wait for the trip (390 s), lock run
   969 s. The presets agreed with the old flow to 5/4096 of a fine unit.

**Outcome.** In the clean-clone CI run of 2026-12-23 on 7e711ff the bench took 29.4,
25.3 and 34.8 minutes at tt, ss_hot and ff_cold, the blocks bench 19.3, 18.9 and 20.8,
and the whole run 40.0 minutes on 8 cores and 184 CPU minutes (323 before). At
ff_cold the lock run alone, 183 ns of loop deck, took 14 minutes, so 30 minutes a
corner stays out of reach there with the loop deck as it is. The bench's time-out
stays at 90 minutes and the row stays on the pending list with its figures.

The next clean-clone CI run, on e9e7654 (2026-12-23), took 25.3, 20.1 and 32.3
minutes for the bench, 15.2, 14.7 and 16.0 for blocks, and 36.5 minutes and 160 CPU
minutes in all, with the same figures: the times move by about a fifth from run to
run with the machine's load.

The run after it, on 6fb4234 with the same benches less some unread state, gave
every figure again and took 33.2, 28.0 and 40.3 minutes for the bench, 22.4, 21.4
and 23.3 for blocks, and 46.1 minutes and 225 CPU minutes in all.
