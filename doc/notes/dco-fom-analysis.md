# DCO: what the FoM is made of, how far this core can take it, and a larger tail capacitor

**Failure.** The stretch row fom (at least 185 dBc/Hz) is missed at every corner:
183.4 dBc/Hz at tt, 183.2 at ss_hot and 181.8 at ff_cold with both banks extracted
(blocks runs of 2026-12-24). Two attempts are recorded and reverted (notes on the
pair's length and on the tail copy's noise). This note takes the figure apart at tt,
bounds what the core can reach, and records a third attempt.

## Terms at tt

The DCO noise part (noise.measure_dco at the band that locks, CC 25 and CF 46, tail
code 40) was rerun at tt on ffdc89e on 2026-12-24 and gave the figures of the tt
blocks run of 2026-12-24 (signoff sim) to the last digit. Its CPU time was 509 s
with about 15 runnable processes on the 8 cores.

| term | figure at tt |
|---|---|
| L(1 MHz), class-C | -121.91 dBc/Hz |
| pair, white noise through the ISF and flicker through the gate pushing | -123.99 dBc/Hz |
| coil | -126.72 dBc/Hz |
| tank loads (the coarse bank's switches most of it) | -137.35 dBc/Hz |
| tail DAC, white and flicker through the tail pushing | -139.38 dBc/Hz |
| gate bias resistors | -146.35 dBc/Hz |
| DCO supply power (core and tank regulator) | 7.33 mW |
| of which the pair's current | 3.78 mA |
| of which the DAC's gate line copies and the regulator's own bias | 0.19 and 0.10 mA |
| f0 | 3.2013 GHz |
| differential peak amplitude | 0.857 V |
| ISF rms, and the fit's time constant | 0.767, 2.75 ns |
| FoM | 183.37 dBc/Hz |

The overhead currents come from operating points of the core, with its tank nodes
held at 1.3 V, and of the regulator into a 325 ohm load (scratch decks, tt).

## What 185 dBc/Hz takes

The row needs 1.63 dB. At the same power that is L(1 MHz) at -123.54 dBc/Hz, and at
the same noise it is 5.03 mW, 31 % less power. With the other terms held, the pair's
white term alone would have to fall from -123.99 to -127.05 dBc/Hz, which is half
its noise. The coil's term would have to fall to -139.75 dBc/Hz, which a Q = 10 coil
cannot give, and no other term is large enough to matter.

## Bounds

| bound | value at tt | source |
|---|---|---|
| coil | Q 10.02, 302.9 ohm, 1.503 nH differential | `dco_coil.sp`, 2026-12-24 |
| tank with the tail off | 274.5 ohm at 3.233 GHz, Q 8.99 | `df_rp_ohm` of the tt blocks run |
| share of the tank's noise current | coil 91.1 %, coarse bank 6.3 %, gate bias resistors 1.0 % | the noise part's tank deck, by device |
| amplitude | 0.90 V held, 0.99 V at the top of the loop's window | AT 8 and AT_MAX |
| device stress at 0.99 V | 1.862 V at tt, 1.931 V at ff_cold, against 1.95 V | device_stress |
| crest margin at 0.99 V | +0.206 V at tt, +0.065 V at ss_hot | classc_crest_margin |
| conduction angle, tail code 40 | 167.5 degrees class-C, 171.5 class-B | amplitude sweep of the tt blocks run |
| amplitude per mA | 0.2253 V/mA class-C, 0.2234 class-B | the same |

The tank's resistance and the pair's current give the fraction of that current that
reaches the fundamental, a1 = A / (I Rp) = 0.825. Cosine-tip pulses of 167 degrees
give 0.81, a square wave 0.64 and impulses 1. The stress sets the amplitude, so the
swing on each tank node is about a quarter of the supply, and the 0.5 V across the
regulator and the 0.24 V under the pair are paid at every milliamp.

Leeson's formula with F = 1 at Q 8.99 and 0.857 V (1.337 mW in the tank) gives
-127.07 dBc/Hz. The estimate's tank terms sum to -126.32, 0.75 dB above it, of which
0.70 dB is the ISF's rms over 1/sqrt(2). The pair adds 1.71 times the tank's noise.
Its devices' white drain noise over the cycle is 1.24 times 4kT gm, and the textbook
floor of a cross-coupled pair is F = 1 + gamma. The whole figure is F = 3.28
(5.16 dB) over Leeson's F = 1.

## Reach on paper

With the power efficiency eta = Ps / P = a1 A ovh / (2 VDD), where ovh is the pair's
share of the supply current, Leeson gives FoM = 10 log10(2 Q^2 eta 1 mW / (F kT)).
At tt the design's figures reproduce 183.37. Each row below removes one more loss,
keeping the pair's noise as the kit gives it.

| case | FoM, dBc/Hz |
|---|---|
| design | 183.37 |
| ISF rms at 1/sqrt(2) | 184.11 |
| and no bias overhead | 184.43 |
| and impulse currents, a1 = 1 | 185.27 |
| and 0.99 V, the top allowed amplitude | 185.89 |
| and the coil's Q alone, 10.0 | 186.83 |
| a1 = 0.87 (136 degrees, the 64-finger pair of the note on the wide pair), ISF at 1/sqrt(2), overhead kept | 184.34 |
| every loss removed and a long-channel gamma of 2/3 | 189.03 |

This core reaches 185 dBc/Hz on paper only with impulse currents, no conversion of
amplitude to phase and no bias current, at the tail code the row reads. A real
class-C pulse of 120 to 140 degrees leaves it near 184.3. The row sits beyond what
this core can deliver with a Q = 10 coil at 1.8 V.

## Resolution of the estimate

Moving the kicks by 1 ns moves the design's FoM from 183.37 to 181.47 dBc/Hz, with
the ISF's rms going from 0.767 to 0.945 and the fit's time constant to its 5 ns
bound. Kicks 20 cycles apart in place of 3, so that each kick's slow part settles
before the next, give 183.77 with an rms of 0.740 and a time constant of 1.33 ns.
That run is a scratch call of the same functions with the kick gap changed, 150 ns
of kicks, and its fit residual is 36 fs against 8 fs, likely from the longer
record's drift. The estimate's white terms hold to about 2 dB, which is more than the 1.6 dB
the row needs.

## Third attempt: twice the tail capacitor

**Attempt.** The tail's MOS capacitor XCT2 went from 100 to 200 devices, twice its
capacitance beside the two MIMs, which lowers the tail's impedance at 2 f0. The
intent was less ripple at 2 f0 on the pair's sources, sharper pulses and less
conversion of amplitude to phase, the largest losses that the core itself sets after
the pair's gamma.

**Result.** The noise part at tt gave a class-C FoM of 185.24 dBc/Hz, which would
meet the row. It does not hold:

| run, tt | design | tail capacitor doubled |
|---|---|---|
| class-C L(1 MHz), kicks 3 cycles apart from 5 ns (the bench) | -121.91 dBc/Hz | -123.79 |
| class-C FoM, the same | 183.37 | 185.24 |
| ISF rms and fit time constant, the same | 0.767, 2.75 ns | 0.627, 1.59 ns |
| class-C FoM, kicks from 6 ns | 181.47 | 184.28 |
| class-C FoM, kicks 20 cycles apart | 183.77 | 183.59 |
| ISF rms, kicks 20 cycles apart | 0.740 | 0.760 |
| class-B L(1 MHz) | -118.51 | -118.57 |
| matched class-C run (tail code), L(1 MHz) | 32, -118.46 | 31, -109.82 |
| tail pushing in the matched run | 0.67 MHz/mA | -26.6 MHz/mA |
| class-B less class-C (classc_noise) | +0.24 dB | -8.14 dB |
| noise part CPU | 509 s | 532 s |

An ISF rms of 0.627 sits below the 1/sqrt(2) that a kick's immediate phase step
alone gives in a near-sinusoidal tank of Q 9, and the fit's time constant came down
to about five cycles, where a kick's step and its slow part are hard to tell apart
with kicks three cycles apart. With the kicks 20 cycles apart the gain is gone, and
the larger capacitor reads 0.18 dB below the design. In the matched class-C run at
tail code 31 the quiet windows read a tail pushing of -26.6 MHz/mA against 0.67 for
the design at code 32, which took the class comparison to -8.14 dB, onto the wrong
side of a met row. The cause is the code and not the capacitor. The windows' step
from 31 to 35 crosses the tail DAC's major carry, which collapsed the amplitude from
0.63 to about 0.15 V for a few nanoseconds with either capacitor (note on the tail
DAC's major carry). At tail code 40 scratch runs with negligible
kicks showed the amplitude following the bench's 4-code tail step and its return
alike with either capacitor, within 0.022 V cycle by cycle (half the peak-to-peak of
TP - TN over one cycle). With either one it peaked near 0.97 V 3 ns after the step
and was still falling at 0.957 V after 9 ns, inside the window that reads the
pushing.

Scratch screens on the same functions at tt, class-C only:

| variant | FoM, bench's kicks | ISF rms | FoM, kicks 20 cycles apart |
|---|---|---|---|
| tail capacitor halved (50 devices) | 182.68 | 0.825 | |
| tail capacitor four times (400 devices) | 187.53 | 0.492 | 182.48 |
| coupling capacitors twice the area, gate resistors halved | 183.55 | 0.756 | 183.67 |
| pair at 32 fingers a side, coupling capacitors twice, gate resistors halved, replica 1.5 um, padding 13.39 um | 178.20 | 1.293 | |

Each screen ran about 160 to 205 CPU seconds with kicks three cycles apart and 460
to 560 with kicks 20 cycles apart, under the same shared load.

**Now.** Reverted, after tt alone, so ss_hot and ff_cold were not run. The design
holds the 100-device tail capacitor XCT2 with its two 30 um MIMs. The row stays
unmet at 183.4 dBc/Hz at tt, its best figure, after three recorded attempts. A
change that shortens the fit's time constant reads as a gain in the white terms with
the bench's kicks, so a later attempt should also be judged with the kicks apart.
