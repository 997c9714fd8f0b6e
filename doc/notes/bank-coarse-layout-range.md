# Banks: the drawn coarse bank's wiring moved the tank 170 MHz down

**Failure.** With both banks extracted and the tank padding unchanged (two
antiparallel 15.22 um MIMs), the blocks bench at tt (`signoff sim signoff/hawtc.toml
blocks --corner tt`, 2026-12-23, on the coarse layout of b417934) gave fmin 2.798,
fmax 3.319 and the centre codes at 3.029 GHz, against 2.883, 3.562 and 3.174 GHz
with the fine bank alone extracted and 2.900, 3.594 and 3.200 GHz on schematics.
Scaled by the schematic corners' ratios, fmax at ss_hot would have been near
3.15 GHz, under range_high's 3.28.

**Cause.** The coarse bank's wiring adds about 0.2 pF differential at code 0 on the
test tank (`coarse_step`: 3.575 GHz on the schematic, 3.335 GHz extracted, tt): TP
to TN 39 fF, each of TP and TN 41 fF to VSS, each top plate's overhang about 1.9 fF a
unit to its own bottom plate, and the bottom plates that the schematic ties per bit
(up to 75 fF between bit 5's two plates, 44 and 59 fF from them to VSS), which stay
on the tank through the MIMs with the switches off. The fine bank's wiring adds
23.6 fF differential. The schematics carried none of it.

**Fix.** The padding MIMs went from 15.22 to 14.03 um square (about 145 fF
differential less), sized to split the margins of fmax at ss_hot and fmin at
ff_cold rather than to put the centre on 3.2 GHz: the extra capacitance narrowed
the range, and the centre on 3.2 GHz would have left fmin at ff_cold near 3.13 GHz.
The tuning run of the blocks bench (dco.measure alone, with signoff's header and
netlist of each corner, 2026-12-23 on 31b1717) then gave:

| corner | fmin, GHz | fmax, GHz | centre codes, GHz | least overlap | fine step, kHz |
|---|---|---|---|---|---|
| tt | 2.895 | 3.485 | 3.154 | 53.9 % | 302.7 to 354.2 |
| ss_hot | 2.729 | 3.333 | 2.991 | 44.3 % | 300.5 to 351.4 |
| ff_cold | 3.078 | 3.650 | 3.332 | 62.5 % | 305.5 to 359.7 |

**Holds now.** That first padding was reverted on f51d21a, since the loop bench's
latency run with the extracted banks did not finish in CI (note on KLU and the
drawn coarse bank). The coarse bank was then redrawn with its plate ties apart
(note on the plate ties' coupling), which took about 17 MHz of wiring off code 0 on
the test tank (`coarse_step` at tt: 3.352 GHz against 3.335). The same tuning run
(dco.measure alone, outside signoff, with the benches' own corner header and the
merged extracted netlists of both banks, 2026-12-24):

| padding | corner | fmin, GHz | fmax, GHz | centre codes, GHz | least overlap | fine step, kHz |
|---|---|---|---|---|---|---|
| 14.03 um | tt | 2.906 | 3.506 | 3.169 | 54.8 % | 301.2 to 352.4 |
| 14.03 um | ss_hot | 2.739 | 3.352 | 3.004 | 45.5 % | 301.8 to 353.6 |
| 14.03 um | ff_cold | 3.092 | 3.674 | 3.349 | 63.4 % | 304.8 to 359.3 |
| 14.19 um | ss_hot | 2.726 | 3.329 | 2.987 | 45.5 % | 299.2 to 350.3 |
| 14.19 um | ff_cold | 3.077 | 3.650 | 3.331 | 63.4 % | 304.8 to 359.3 |

The padding is now 14.19 um square, which leaves 49 MHz on range_high at ss_hot and
43 MHz on range_low at ff_cold, and `signoff/hawtc.toml` simulates both banks
extracted.
