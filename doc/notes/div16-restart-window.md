# div16: the first FB rise could not be put within 0.4 ns of a REF edge

Design review R3 asks that the first FB rise after a release of RSTN on a REF
edge land within 0.4 ns of a later REF edge, for any phase of the DCO.

**Seen, first.** Reset state 0000 put the first FB rise 2.6 to 3.0 ns after the
release (tt). A binary counter cannot hold FB low for more than 8 D2 periods, so
no reset state of the four counter stages reaches 10 ns.
**Fix.** Two more C0-clocked flops after the retiming flop (each adds 2 D2
periods, all reset to 0) and two TSPC retimes on D2.

**Seen, second.** With one count, the first FB rise moved over a whole D2 period
(0.625 ns) with the DCO's phase at the release: -7.36 to -6.74 ns, then, with the
count fixed, 0.00 to 0.47 ns over four phases (tt). A single D2-edge count cannot
do better than one D2 period, which leaves no room for the corners.
**Fix.** The output is taken on E15 or half a period later on D2B, and a flag
chooses: F = 1 when the first counted D2 edge comes late (more than T/2 after the
release). The spread becomes half a D2 period.

**Seen, third.** F from a flop clocked by the buffered RSTN chose the wrong half
whenever the release fell within ~0.07 ns of a D2 edge: +0.52 ns at one of eight
phases (tt, real divide-by-2 edges), -0.42 ns in a scan with ideal D2 edges. F
sampled D2 at a different moment from the one at which stage 0 decided which
edge to count.
**Fix.** The release is taken by two equal TSPC flops, A on D2 and B on D2B; A
alone frees stage 0, and F = B at A's rising edge. Count and flag come from the
same edge decision, so they agree whatever the corner. RSTN reaches A and B
through two small inverters of their own (~0.06 ns), which centres the
half-period window on the REF edge.

**Result.** Restart latency over eight DCO phases (before the output flops were
widened, div16-fb-fbb-skew): tt -0.167 to +0.073 ns, ss_hot -0.066 to +0.178 ns,
ff_cold -0.174 to +0.063 ns. Final block, four phases (measure()): tt -0.056 to
+0.104 ns, ss_hot +0.047 to +0.213 ns, ff_cold -0.144 to +0.014 ns. The window is
half a D2 period wide (0.31 ns); from the sampled extremes and the sampling step,
the worst phase lies within about 0.3 ns of the REF edge at every corner (ff_cold
at the low end, ss_hot at the high end).

**Runs.** benches/div_latency.sp through benches/hawtcbench/divider.py
(latency(n) with n = 8 for the scans, 4 in measure()), each corner; ideal-D2 scans
of the block alone while designing.
