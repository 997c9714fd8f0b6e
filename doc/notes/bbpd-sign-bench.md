# Detector: a short bench for the sign of its decisions

**Need.** A detector whose decisions have the wrong sign turns every correction of
the loop around, and only the `blocks` and `loop` benches would show it, at about
30 and 50 CPU minutes a corner. Row `bbpd_decisions` judges the sign on the
`bbpd_sign` deck in about 7 CPU seconds a corner.

**Bench.** REF comes through its driver, and FB and FBB through two more drivers of
the same kind, so the offsets at the detector's pins follow REF's path over the
corners. FB rises once a REF cycle, on REF first (not judged), then 30 ps early,
30 ps late, 15 ps early and 15 ps late, so PD must change at every judged cycle. PD
carries a 2 fF logic input and is read where the logic reads it, at REF's next rise.
A decision counts as wrong where PD is not above 90 % of VDD for FB early or below
10 % for FB late, or where FB's measured offset has the other sign.

**Failures met on the way.**

| try | seen | cause | change |
|---|---|---|---|
| FB and FBB from PWL sources through 100 ohm, timed from REF's source | the 15 ps early cycle landed 0.15 ps from REF at ff_cold | REF's driver delays REF by 71 ps at tt, 92 ps at ss_hot and 57 ps at ff_cold, and the sources did not follow | FB and FBB through drivers like REF's. Their offsets then moved by less than 4 ps over the corners |
| offsets of 3 ps | at ss_hot the detector took FB 3.3 ps late as early | the detector's trip is +3.6 ps at ss_hot and -4.7 ps at ff_cold in the `blocks` bench, and -4.0 to -6.6 ps in the loop | 15 and 30 ps, at least 6 ps clear of every trip measured |
| 2 ps step | "Timestep too small" on FBB's source at 24.95 ns at tt | not found | 5 ps step, as the `blocks` bench's coarse detector sweep |

**Results.** `signoff sim` of 2026-12-24 on the circuits of ffdc89e (load about 15
on 8 cores):

| corner | FB - REF at the pins | least offset | wrong decisions | CPU |
|---|---|---|---|---|
| tt | -29.6, +31.0, -14.5, +16.2 ps | 14.5 ps | 0 | 7.3 s |
| ss_hot | -31.8, +29.1, -16.8, +13.8 | 13.8 | 0 | 6.6 s |
| ff_cold | -28.0, +32.1, -12.9, +17.6 | 12.9 | 0 | 7.1 s |

The deck's own trip, from one run a corner with FB stepped by 3 ps a cycle (a
scratch copy of the deck, same day), lies between +0.5 and +3.6 ps at tt, +1.3 and
+4.3 ps at ss_hot and -0.9 and +2.4 ps at ff_cold. The judged offsets stand at least
9.5 ps clear of it, and offsets of 3 ps would sit on it.

**The planted fault.** `bbpd_inputs_swapped` writes the detector's ports as REF FBB
FB, so every instance brings FB to the FBB input. All four decisions come out wrong
at every corner. Exchanging REF and FB would clock the comparator from FB, which is
another fault than a wrong sign, so the planted slip is in FB and FBB.

signoff's spec and faults checks, run with `--only spec,faults` on a scratch
configuration of kind models that held only the two benches of the circuit faults,
their rows and both faults (2026-12-24), passed both rows and caught both faults at
every corner, in 58 CPU seconds in all.
