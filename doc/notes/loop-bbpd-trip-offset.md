# Transistor BBPD trips 27 ps late

**Failure.** With the transistor detector in the loop (loop, tt, --behav
all,-bias,-clkbuf,-div2_cml,-bbpd; divide-by-16 behavioural) PD stayed 1 (FB early)
in all 40 cycles: before the step the phase error went from -0.3 ps to +9 ps (FB
late), after it from -12 ps to +20 ps, and the lock test failed (19.8 ps, a run of
12 equal PD).

**Cause.** The StrongARM decides some tens of ps after REF's crossing of VDD/2: an
FB edge that arrives up to about 27 ps after REF still flips the evaluation (the
detector's own bench puts the trip point 27 to 29 ps late, FB and FBB with 50 ps
edges). The loop drives FB to the trip point, so it settles about 27 ps late, while
the bench measures the phase error from the crossings of FB and REF at VDD/2 and
wants it within 3 ps (HAWTC design review R1). A latency run of the same netlist
shows the detector sound on a 300 ps early FB (om falls, q and PD high).

**Fix (hawtc_bbpd or the bench's definition; neither is the loop bench's to
choose).** Either the detector's trip point is brought within about 1 ps of REF's
crossing (a matched delay on REF into the comparator, or on FB/FBB, sized from its
bench), or the bench takes the phase error from the detector's measured trip point
rather than from VDD/2. A static offset costs the clock nothing; it only fails the
bench's lock test.
