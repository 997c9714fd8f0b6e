# BBPD: the trip moved 7.9 ps late with junction areas

**Failure.** With drain and source areas on every transistor, the detectors
bench's BBPD part at tt put the trip (bbpd_offset_ps) at +6.59 ps, against
-1.28 ps on the same netlist without them. Window, decisions and resolution
stayed clean (window 0.0087 ps, tau 27.9 ps).

**Cause.** The StrongARM's internal nodes and the precharge devices gained
junction capacitance, so the comparator decides later after REF rises. The
input inverters on FB and FBB, which offset that late aperture, gained less
delay than the comparator lost.

**Fix.** The input inverters are 0.37 um long instead of 0.3 um. At tt 0.4 um
gave -2.67 ps (about -0.9 ps per 10 nm), and 0.37 um gives +0.20 ps.

**Runs.** `detectors.bbpd_measure()` alone, ideal 50 ps FB and FBB edges, REF
through the bench's driver:

| corner | no junctions, 0.3 um | junctions, 0.3 um | junctions, 0.37 um |
|---|---|---|---|
| tt | -1.28 ps | +6.59 ps | +0.20 ps |
| ss_hot | +2.44 ps | not run | +3.62 ps |
| ff_cold | -4.85 ps | not run | -4.71 ps |

With 0.37 um the resolution time constant is 27.5 ps at tt, 36.1 ps at ss_hot and
19.6 ps at ff_cold, and the clock-to-PD delay at most 0.30 ns (ss_hot). The trip
with the real dividers on an ideal 3.2 GHz tank (`trip.measure`, the loop bench's
part, alone at tt, 0.9 V differential peak, 1.3 V centre tap) is -3.79 ps against
-2.68 ps before, bracketed to 0.45 ps; it was not run at ss_hot or ff_cold.
