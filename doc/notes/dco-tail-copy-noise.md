# DCO core: a quieter gate line for the tail DAC helped class-B more than class-C

**Attempt.** At 1 MHz the tail DAC's current noise came mostly from its gate line:
the copy follower XTG (0.104 nA per root hertz in class-C at tt, 0.134 at ff_cold)
and the filter resistor XRF (0.058 and 0.099), of 0.197 and 0.245 nA in all. The
DAC's gm of about 40 mS turns every nV on vgd into 40 pA. The copy was made four
times stronger (XTG at m = 4 over four XTL resistors, the same current density, so
vgd stays at vgt) and the filter capacitor XCF doubled (two 100 um squares, a corner
near 20 kHz). This adds about 0.2 mW.

**Result.** The tail noise fell as intended, and class-B gained most from it.
Class-C's noise at 1 MHz also holds the replica's and the pair's flicker through the
DAC's output conductance, since its tail sits near 0.1 V at the operating point with
the tank held, and these the change does not touch.

| corner | run | tail noise, nA per root hertz | L(1 MHz), dBc/Hz | pair | tail DAC | amplitude, V | FoM, dBc/Hz |
|---|---|---|---|---|---|---|---|
| tt | class-C 40, before | 0.197 | -114.21 | -117.6 | -117.4 | 0.866 | 175.7 |
| tt | class-C 40, attempt | 0.146 | -114.85 | -117.1 | -119.6 | 0.831 | 176.2 |
| tt | class-B 32, before | 0.229 | -112.34 | -116.6 | -114.9 | 0.687 | 174.6 |
| tt | class-B 32, attempt | 0.132 | -114.14 | -116.4 | -119.5 | 0.656 | 176.2 |
| ff_cold | class-C 40, before | 0.245 | -107.08 | -110.4 | -109.9 | 0.910 | 168.2 |
| ff_cold | class-C 40, attempt | 0.153 | -105.52 | -107.2 | -110.7 | 0.846 | 166.6 |
| ff_cold | class-B 32, before | 0.247 | -107.28 | -111.5 | -109.5 | 0.717 | 169.2 |
| ff_cold | class-B 32, attempt | 0.141 | -109.29 | -111.2 | -114.3 | 0.664 | 171.1 |

The class comparison (class-B less class-C at class-B's amplitude) went from -0.73
to -2.49 dB at tt and from -1.49 to -3.02 dB at ff_cold. The amplitude at each code
fell by about 4 % (tt) and 7 % (ff_cold). Part of it is the copy's four times larger
current, which drops 44 mV more across XPG: vgd sat 3.5 mV below vgt against 1.0 mV
before (operating point with the tank held, tt), about 2.5 % of the DAC's current.
At ff_cold the lower amplitude alone took class-C's pair flicker term from 8.7e6 to
1.9e7, as it does at lower tail codes. noise.measure_dco at CC 31, CF 27 (tt) and CC
52, CF 32 (ff_cold), with the changed core given as the netlist, on d94ae19.

These differences are within the error of the estimate's baseband terms (note on the
baseband terms), which puts the tail DAC's term near -140 dBc/Hz at 1 MHz by a
quasi-static check, where a quieter gate line buys nothing. From the white terms
alone, class-C's FoM came to 183.4 against 184.1 dBc/Hz at tt and 181.1 against
183.2 at ff_cold, by the lower amplitude.

**Now.** Reverted: it helps the FoM at tt only and takes the class comparison
further below 0 at both corners. The design holds the single copy (XTG, XTL) and the
20 pF filter capacitor.
