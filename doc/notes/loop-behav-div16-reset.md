# Behavioural divide-by-16: first FB rise 3.4 ns after the release

**Failure.** The loop bench's latency run (loop_latency, tt, all behavioural) put
FB's first rise 3.38 ns after REF's release edge; the plan wants it at a later REF
edge (HAWTC architecture, Blocks and ports: hawtc_div16, R3), and the bench then
tried to move REF's second edge 6.6 ns early, before REF's own falling edge, and
found no REF edge where it had put one.

**Cause.** In reset the ripple stages held their slaves at the count 8 but their
masters at the opposite value, the one a master follows while its clock is low.
Stages 2 to 4 are clocked by the previous stage's inverted output, which is high in
reset: at the release their slaves were transparent and copied the masters at once,
so the count jumped.

**Fix.** Masters reset with their slaves (and ten times the tracking strength, so
that reset wins over a transparent latch). The first FB rise now comes 9.63 ns after
the release (loop_latency, tt). The bench also aligns REF only with an FB rise at
least half a period after the release, so REF's first high phase is never cut.
