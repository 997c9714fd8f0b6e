# Noise: class-C against class-B across a 27 % step in amplitude

**Failure.** The figure classb_minus_classc_l1mhz_db compared class-C at tail code
40 with class-B at its code 32 and moved class-C's phase noise at 1 MHz to class-B's
amplitude by 20 log A. At ff_cold that was 0.910 V against 0.717 V, a move of 2.07
dB, and the figure came to -2.27 dB. At tt it came to -0.14 dB.

**Cause.** The 20 log A law holds for a noise current that does not change with the
amplitude, such as the coil's. At 1 MHz the tail DAC and the pair's flicker set the
phase noise in both classes. The DAC's noise grows with its code, and the pair's
flicker reaches the phase through the amplitude's conversion to phase, which changes
with the tail current. Class-C's pair flicker term was 8.7e6 at code 40 and 1.6e7 at
code 31 at ff_cold, where the law assumes it falls with the amplitude.

**Fix.** The noise part runs class-C a third time, at the tail code that the
amplitude loop would take for class-B's amplitude, 40 x A_B / A_C rounded, with 20
kicks. The rest of the gap, within 10 %, is moved by 20 log A, and a wider gap fails
the figure. The class-C figures at code 40 (L, FoM, spur) are unchanged.

| corner | class-C code | class-C, V | class-B, V | class-C L(1 MHz), dBc/Hz | class-B L(1 MHz) | figure before, dB | figure now, dB |
|---|---|---|---|---|---|---|---|
| tt | 32 | 0.667 | 0.687 | -111.36 | -112.34 | -0.14 | -0.73 |
| ff_cold | 31 | 0.683 | 0.717 | -105.37 | -107.28 | -2.27 | -1.49 |
| ss_hot | 33 | 0.687 | 0.690 | -117.64 | -115.33 | +0.95 | +2.35 |

By source at 1 MHz, in dBc/Hz:

| corner, run | pair | tail DAC | coil | pair flicker_c |
|---|---|---|---|---|
| tt, class-C at 40 | -117.6 | -117.4 | -127.3 | 1.41e6 |
| tt, class-C at 32 | -114.1 | -115.2 | -124.1 | 3.18e6 |
| tt, class-B at 32 | -116.6 | -114.9 | -124.4 | 1.50e6 |
| ff_cold, class-C at 40 | -110.4 | -109.9 | -126.4 | 8.66e6 |
| ff_cold, class-C at 31 | -107.7 | -109.3 | -123.2 | 1.61e7 |
| ff_cold, class-B at 32 | -111.5 | -109.5 | -124.0 | 6.48e6 |

noise.measure_dco at CC 31, CF 27 (tt), CC 52, CF 32 (ff_cold) and CC 15, CF 28
(ss_hot) on d94ae19.

**Now.** The figure still fails at both corners, by the pair: at one amplitude
class-C's pair flicker reaches the phase at 2.1 (tt) and 2.5 (ff_cold) times
class-B's power, while the tail DAC's share is within 0.6 dB of class-B's. A pair
device conducts over about 150 degrees in either class at ff_cold, with a flat
flicker density, so its flicker reaches the phase through the mean of the ISF over
that window. The ISF crosses zero about 24 degrees past the window's middle in
class-C at code 40 and 15 degrees in class-B, a shift that the amplitude's
conversion to phase sets. Class-C's flicker current there is 1.31 times class-B's at
1.27 times the amplitude, so per volt the shift makes the difference. At class-C's
amplitude instead, scratch runs of class-B at tail code 40 (tt, 0.877 V, -114.09
dBc/Hz) and 41 (ff_cold, 0.932 V, -115.19 dBc/Hz) put class-C 0.2 dB ahead at tt and
7.9 dB behind at ff_cold, so the comparison fails at ff_cold at either amplitude.
The third run costs 70 s of CPU at ff_cold (176 to 246 s for the DCO noise) and 75 s
at tt. The pair's flicker term itself rests on the part of the ISF that the kick fit
resolves worst (note on the baseband terms). From the white terms alone the
comparison comes to +0.06 dB at tt and -0.08 dB at ff_cold, and it spreads from
-2.19 to +0.06 dB as the kicks move by 1 or 2 ns.

With the tail's and the pair's flicker terms from pushing (note on the baseband terms
from pushing, ca5db81), the pair's white noise and the coil set L at 1 MHz in both
classes, and the figure comes to +0.05 dB at tt, -0.15 dB at ff_cold and +0.84 dB at
ss_hot. It moved to -0.22 dB at tt with the kicks 1 ns later.
