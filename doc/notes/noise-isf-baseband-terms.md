# Noise: the tail DAC's and the pair's flicker terms rest on the fit's error

**Failure.** The DCO noise estimate moved by several dB when its kicks moved by a
nanosecond, on one design at one code set. With the kicks from 6 or 7 ns in place of
5 ns (everything else the same):

| corner | first kick, ns | class-C L(1 MHz), dBc/Hz | class-B L(1 MHz) | class comparison, dB | class-C FoM, dBc/Hz | class-C ISF mean |
|---|---|---|---|---|---|---|
| tt | 5 | -114.21 | -112.34 | -0.73 | 175.7 | 0.008 |
| tt | 6 | -106.75 | -107.42 | -0.71 | 168.2 | -0.021 |
| ff_cold | 5 | -107.08 | -107.28 | -1.49 | 168.2 | 0.023 |
| ff_cold | 6 | -104.42 | -109.22 | -7.11 | 165.5 | -0.014 |
| ff_cold | 7 | -107.07 | -109.12 | -5.08 | 168.2 | -0.085 |

noise.measure_dco at CC 31, CF 27 (tt) and CC 52, CF 32 (ff_cold) on d94ae19, the
kick schedule shifted from a scratch script. The coil's term, which rests on the
ISF's rms, moved by at most 2.2 dB; the tail DAC's and the pair's flicker terms,
which set L at 1 MHz, moved by up to 8 dB.

**Cause.** The tail's noise reaches the tank through the mean of the ISF times the
steering of the pair, (gm1 - gm2) / (gm1 + gm2), and a pair device's flicker through
the mean of the ISF over its conduction. Both follow the sign of the waveform, so
they take the part of the ISF in phase with the waveform, which a symmetric tank
keeps near zero. The kick fit gives that part only to its own error, a few
hundredths.

A quasi-static check, the frequency's change with the tail current and with a gate
offset in DCO transients without kicks, gives far less:

| corner | class | tail pushing, kHz/mA | tail term, ISF | tail term, pushing | gate pushing, kHz/V | pair flicker term, ISF | pair flicker, pushing |
|---|---|---|---|---|---|---|---|
| tt | C, 40 | 778 | -117.4 | -139.3 | 3070 | -118.5 | -151.0 |
| tt | B, 32 | 899 | -114.9 | -136.8 | 5950 | -118.2 | -145.5 |
| ff_cold | C, 40 | 278 | -109.9 | -146.4 | 1490 | -110.6 | -156.4 |
| ff_cold | B, 32 | 650 | -109.5 | -138.9 | 6570 | -111.9 | -144.5 |

Terms in dBc/Hz at 1 MHz. The tail pushing is the slope of frequency against tail
current over codes 36 to 44 (class-C) and 28 to 36 (class-B) in dco.amp_sweep at the
noise part's codes, with the tail's noise current from its own deck (0.197, 0.229,
0.245 and 0.247 nA per root hertz). The gate pushing is the frequency's change over
20 mV in series with XM1's gate, and each side's flicker is taken as a gate voltage
of its drain flicker over gm squared where it conducts (about 1e-16 V^2/Hz at 1 MHz
for a side of 16 fingers). L = (K i)^2 / (2 df^2) for each source, and the ISF's
pair term here is its flicker part alone. The gate offset is a PWL source in a
scratch copy of the core, run by dco._run at the same codes. The class-B gate
pushing follows a class switch 35 ns before and may hold some of its settling.

With the baseband terms this small, the white terms through the ISF's rms set L at 1
MHz: class-C at code 40 gives -122.6 dBc/Hz at tt and -122.05 at ff_cold, a FoM of
184.1 and 183.2 dBc/Hz, and the class comparison at one amplitude comes to +0.06 and
-0.08 dB (the same runs, the tail DAC's term and the pair's flicker left out). With
the kicks moved as above, these white-only figures still spread: a FoM of 181.7 to
184.1 dBc/Hz at tt and 182.1 to 183.2 at ff_cold, and a class comparison of -0.43 to
+0.06 dB at tt and -2.19 to -0.08 dB at ff_cold.

**Fix.** The baseband terms come from pushing figures, measured in quiet windows
after each class run's kicks (a tail step and a gate offset step), with the ISF kept
for the white terms (note on the baseband terms from pushing).

**Now.** The tail DAC's and the pair's flicker terms no longer follow the kicks: with
the kicks moved by 1 ns at tt they move by at most 0.6 dB, 17 dB or more under L(1
MHz). L(1 MHz), the FoM and the class comparison still spread by about 2.3 dB through
the ISF's rms (ca5db81).
