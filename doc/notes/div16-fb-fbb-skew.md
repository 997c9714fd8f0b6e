# div16: FBB lagged FB by 50 to 64 ps

**Seen.** FBB fell 55 ps (tt), 64 ps (ss_hot), 49 ps (ff_cold) after FB rose
(fb_skew_ps of the divider bench). The bang-bang detector compares FB with FBB,
so the loop locked FB - FBB's crossing to REF, 27 to 31 ps after FB's own
mid-point (loop bench, tt, reported in its own note on the divide-by-16 skew).

**Cause.** FB and FBB each come from a TSPC flop through a path-select gate and
an inverter. At every edge one of the two TSPC outputs falls (one stage: N4 and
N5 on the clock edge) and the other rises (two stages: Y falls, then P4), and the
rising one was ~60 ps slower.

**Fix.** The four output TSPC flops (hawtc_div16_tspco) have their evaluate pair
at 1.5 um and P4 at 2 um, and a cross-coupled inverter pair (half the drivers'
strength) joins FB and FBB. With ideal D2/D2B edges, 2 um and 3 um balanced best
(FB - FBB crossing -1.1 to +3.8 ps from FB's mid-point over the corners), but
with the divide-by-2's slower D2 edges they overshot (FBB 7 to 11 ps early,
divider bench); 1.5 and 2 um gave -0.1 ps at tt there. Figures per corner:
fb_skew_ps of the divider bench.

**Runs.** Block alone with ideal 1.6 GHz D2/D2B (40 ps edges), releases at 2.3 and
2.5 ns (both output paths), /work/hdr/{tt,ss_hot,ff_cold}.spice (scratch deck);
benches/hawtcbench/divider.py at each corner.
