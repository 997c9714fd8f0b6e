# The behavioural detector misses REF's real edge

**Failure.** With REF from the bench's reference driver, the behavioural loop
(`make loop-behav`, tt, 2026-12-22) measured its detector's trip at +8.1 ps with a
4.9 ps bracket and did not lock: mean 1.07 ps and peak 3.81 ps against a 3.53 ps
band, a PD run of 4 and a sum of 4. A trip sweep of the same view with a 20 to 80 %
window gave -1.9 ps but the same 4.9 ps bracket, and the measured FB - REF moved in
5 ps steps.

**Cause.** Two faults added up. The behavioural detector integrated FB's level over
the window where REF is between 1 and 99 % of VDD, which is symmetric about REF's
crossing only for the 50 ps linear ramp it was written for. The driver's edge is
faster and its tails approach the rails slowly, so the window was long and
lopsided, and the trip moved to +8.1 ps. The bracket came from FB itself. In the
divider's behavioural view FB's edge starts with a step of the last ripple stage,
about 0.1 ps wide, which a 5 ps time step cannot place: the step landed on the
time point after it, and FB's edge moved with the time points around REF's edge.
The trip bench's sweep then saw FB - REF only in steps of about 5 ps, whatever the
detector decided.

**Fix.** The view now decides on the order of REF's and FB's mid-swing crossings,
which is FB's level at REF's crossing of VDD/2. A state rises 1 V a ps while only
FB is past mid-swing and falls while only REF is; both are time integrals of
smooth steps, so the sign at the end does not follow the time points. The state is
held once REF is high and set to a `skew` parameter (0 by default) while REF and
FB are both low, which moves the trip by the skew. A 1 pF charge that ripples with
REF's level below mid-swing makes the truncation error control take steps of about
0.1 ps over the lower half of REF's edges, where FB's edge starts when the loop is
near lock. Ports, supply current, input and wire loads are unchanged; the
transistor loop does not use this view.

**Runs.** The behavioural loop did not start at first. The DCO and trip decks set
`.ic` on the transistor divider's latch with `{vdd}` expressions, which ngspice 45
rejects when the node does not exist, and the loop deck's KLU solver stopped with
"out of memory" on an `.ic` at nodes that only a behavioural source drives. The
decks now take those `.ic` values as numbers rendered at the corner's supply, and
the loop deck leaves KLU out when any view is behavioural. The runs below were made
in a copy with the same two changes typed in at tt values. On the committed benches
a behavioural lock run at tt (17 cycles) locked with the trip at -0.246 ps, a mean
of 0.46 ps and a peak of 2.26 ps against a 3.61 ps band, in 406 s (run of
2026-12-22).

| Run (tt, all behavioural) | Trip | Bracket | Locked | Mean | Peak | Band | Time |
|---|---|---|---|---|---|---|---|
| Trip bench, old view | +8.08 ps | 4.94 ps | | | | | 39 s |
| Trip bench, new view | -0.011 ps | 0.446 ps | | | | | 59 s |
| `make loop-behav`, new view | -0.011 ps | 0.446 ps | 1 | 0.28 ps | 2.09 ps | 3.67 ps | 635 s |

In the trip bench's fine sweep FB - REF now follows REF's shifts in equal 0.44 ps
steps, so the bracket is the sweep's own spacing. The loop-behav run held a PD run
of 4 and a sum of -2, locked before the step as well, slewed 1.11 ps a cycle after
the 20 ps step (model 1.10 ps) and settled in 16 cycles (model 16). The fine time
steps make its 40-cycle run take 501 s.

`make loop-trip-cases` runs the same behavioural loop at tt in lock runs of 17 cycles
(12 judged), with the detector's trip forced by its `skew` and REF moved later by a
fraction of D beyond the aligned edge. The loop bench measures each trip on the
skewed netlist and places REF on it, so the loop sees the forced trip. All five
runs locked, each with no FB count error.

| Skew | REF offset | Trip measured | Bracket | Locked | Mean | Peak | Band | PD run, sum | Time |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 0 | -0.011 ps | 0.446 ps | 1 | -0.024 ps | 1.65 ps | 3.67 ps | 3, 0 | 316 s |
| 0 | D/3 (0.36 ps) | -0.011 ps | 0.446 ps | 1 | 0.101 ps | 2.09 ps | 3.67 ps | 4, -2 | 373 s |
| 0 | 2D/3 (0.71 ps) | -0.011 ps | 0.446 ps | 1 | 0.169 ps | 1.99 ps | 3.67 ps | 4, -2 | 392 s |
| +0.5 ps | 0 | +0.485 ps | 0.441 ps | 1 | 0.152 ps | 1.89 ps | 3.67 ps | 3, 0 | 498 s |
| -0.5 ps | 0 | -0.717 ps | 0.441 ps | 1 | 0.041 ps | 1.67 ps | 3.67 ps | 3, 0 | 437 s |

The -0.5 ps skew measured 0.22 ps beyond its value, within half its bracket.
