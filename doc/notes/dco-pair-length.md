# DCO core: a longer pair lowered its flicker and raised its conversion to phase

**Attempt.** At ff_cold the pair's flicker gave the largest term of the phase noise
at 1 MHz (-110.4 dBc/Hz in class-C at tail code 40, against -109.9 from the tail
DAC). The pair went from 16 x 6 / 0.15 um a side to a longer channel with its W/L
kept, and its gate network scaled with its gate capacitance:

| run | pair a side | coupling capacitors | gate resistors | replica | padding |
|---|---|---|---|---|---|
| design | 16 x 6 / 0.15 | 25 um | 11 um | 0.75 / 0.15 | 15.22 um |
| L = 0.2 | 16 x 8 / 0.2 | 33 um | 11 um | 1 / 0.2 | 14.84 um |
| L = 0.3 | 32 x 6 / 0.3 | 50 um | 11 um | 1.5 / 0.3 | 13.72 um |
| L = 0.3, gate rc kept | 32 x 6 / 0.3 | 50 um | 2.75 um | 1.5 / 0.3 | 13.72 um |

The coupling capacitors stay ten times the gate capacitance, the replica stays at
the pair's current density, and the padding brings the measured codes back within
0.5 % of their frequency.

**Result.** The pair's own flicker fell as its gate area grew: its drain flicker
density at 1 MHz, averaged over the cycle, fell by 1.9 (tt) and 3.6 dB (ff_cold) at
L = 0.2 and by 3.7 (tt) and 5.5 dB (ff_cold) at L = 0.3. The phase noise grew in
both classes all the same. The likely cause is the larger gate capacitance, whose
mean follows the amplitude and so turns the tail's and the pair's low-frequency
noise into phase more strongly. At tt the ISF's mean went from 0.008 to between 0.03
and 0.08 in class-C and from 0.002 to between 0.08 and 0.17 in class-B, and the tail
DAC's white term grew 9 to 37 times while the tail noise current stayed or fell
(0.131 to 0.169 nA per root hertz in class-C against 0.197).

| corner | run | class-C L(1 MHz), dBc/Hz | FoM, dBc/Hz | class-B L(1 MHz) | class comparison, dB | ISF rms, class-C | fit residual, fs |
|---|---|---|---|---|---|---|---|
| tt | design | -114.21 | 175.7 | -112.34 | -0.73 | 0.73 | 8 |
| tt | L = 0.2 | -105.40 | 167.0 | -104.54 | +1.36 | 1.25 | 15 |
| tt | L = 0.3 | -103.75 | 165.3 | -98.46 | +1.86 | 1.28 | 42 |
| tt | L = 0.3, gate rc kept | -104.22 | 165.8 | -98.26 | +2.06 | 1.25 | 40 |
| ff_cold | design | -107.08 | 168.2 | -107.28 | -1.49 | 0.96 | 11 |
| ff_cold | L = 0.2 | -105.17 | 166.4 | -102.25 | +0.90 | 1.35 | 20 |
| ff_cold | L = 0.3 | -101.21 | 162.5 | -98.81 | +5.93 | 2.31 | 42 |

noise.measure_dco at CC 31, CF 27 (tt) and CC 52, CF 32 (ff_cold), with the changed
core given as the netlist, on d94ae19. The class comparison turned positive only
because class-B lost more than class-C. The fit's residual grew to 15 to 42 fs with
its time constant at the 5 ns bound in most runs, so these figures are less sure
than the design's, but they agree in sign at both corners. Restoring the gate time
constant (gate resistors cut to a quarter) changed little, which points to the
amplitude's own conversion rather than the gate bias's settling. The crest margin,
the range at the band ends and the start-up were not checked, since no variant helps
the FoM.

These figures carry the error of the estimate's baseband terms (note on the baseband
terms). From the white terms alone, class-C's FoM came to 178.5 and 177.4 dBc/Hz at
tt (L = 0.2, L = 0.3) against 184.1, and 179.3 and 174.0 at ff_cold against 183.2:
the pair's white noise and the ISF's rms grew with it.

**Now.** Reverted: every longer pair lost 1.8 to 10.4 dB of FoM. The design holds
the 16 x 6 / 0.15 um pair a side with its 25 um coupling capacitors.
