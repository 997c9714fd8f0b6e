# DCO core: the tail DAC's major carry starves the pair for a few nanoseconds

**Failure.** A tail code step from 31 to 32 at tt collapses the amplitude in both
classes. In class-C the differential peak fell from 0.632 V to 0.118 V 2.7 ns after
the step and came back to 0.63 V after 9.3 ns. In class-B it fell from 0.654 V to
0.151 V at 2.4 ns and came back after 6.5 ns. The bench's quiet windows step the
tail code by 4, so a matched class-C run at code 31 steps across the same carry,
which is where its tail pushing of -26.6 MHz/mA came from (note on the FoM's
analysis).

| time after the step, class-C | 0.2 ns | 0.9 ns | 1.5 ns | 2.7 ns | 5.5 ns | 9.3 ns |
|---|---|---|---|---|---|---|
| amplitude, V | 0.601 | 0.412 | 0.241 | 0.118 | 0.349 | 0.628 |
| tail, V | 0.248 | 0.299 | 0.299 | 0.221 | 0.161 | 0.178 |
| bit 5's switch gates sg5, V | 0.26 | 0.50 | 0.60 | 0.68 | 0.75 | 0.78 |
| bit 4's switch gates sg4, V | 0.60 | 0.29 | 0.10 | 0.00 | 0.00 | 0.00 |
| vcas, V | 0.784 | 0.766 | 0.760 | 0.761 | 0.773 | 0.786 |

Scratch runs of the DCO deck at CC 25, CF 46 on ffdc89e, tt, 2026-12-24, the core
as designed. Before the step vcas sat at 0.806 V.

**Cause.** As the run shows it: bits 0 to 4 turn their switches off within about
1.5 ns, while bit 5's 32 switches take their gate charge from vcas through one
1 / 0.15 um pass device (XD5H) and conduct well only after 2 to 3 ns. Their charge
also pulls vcas down by 46 mV, which it recovers from over more than 10 ns. For a
few nanoseconds the DAC gives the pair little current, and the tail capacitor
carries the pulses until it has discharged. The note on the tail DAC's cascode
covers why the switches' gates sit at vcas.

**Now.** Not fixed, since it lies outside the FoM attempt these runs were made for.
The design holds the switch drivers as described in the note on the tail DAC's
cascode. The other carries (15 to 16, 47 to 48) and the other corners were not run.
