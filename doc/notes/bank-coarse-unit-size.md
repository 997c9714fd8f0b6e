# Coarse bank: a larger MIM unit for the LSB window, reverted

**Failure.** coarse_lsb on the drawn bank with 3.445 um MIMs reads 9.426, 11.348 and
7.723 fF at tt, ss_hot and ff_cold (`signoff run signoff/hawtc_dco_coarse.toml`,
2026-12-24, on ffdc89e), so ff_cold sits 8.8 % under the window's 8.47 fF.

**Cause.** The window, 8.47 to 12.7 fF, spans 1.50:1 about a geometric centre of
10.37 fF. The drawn bank spreads 1.47:1 over the corners, nearly the whole window,
and its wiring took 11 % off the schematic's step (note on the extracted LSB), so
the bank's centre, the geometric mean of ss_hot and ff_cold, sits at 9.36 fF. No
corner can be moved inside without a larger MIM.

**Attempt.** Commit fecb659 made the unit's MIMs 3.595 um square in the schematic
and the layout script, with the switch and the other devices unchanged. The unit
pitch followed the side (11.6 x 5.2 um to 11.9 x 5.35 um), so every top plate kept
the old 1.35 um or more to unrelated met3, and the switch stayed centred between
the plates. At 3.445 um that script draws the committed layout exactly (XOR of the
two GDS files empty on every layer). Three sides on the kit's 5 nm grid, each by
the same `signoff run` (2026-12-24):

| side, um | tt, fF | ss_hot, fF | ff_cold, fF | centre, fF | margin at ff_cold | margin at ss_hot |
|---|---|---|---|---|---|---|
| 3.445 | 9.426 | 11.348 | 7.723 | 9.362 | -8.82 % | 11.92 % |
| 3.590 | 10.419 | 12.490 | 8.576 | 10.349 | 1.25 % | 1.68 % |
| 3.595 | 10.454 | 12.530 | 8.606 | 10.384 | 1.60 % | 1.35 % |
| 3.610 | 10.560 | 12.652 | 8.696 | 10.489 | 2.67 % | 0.38 % |

At 3.595 um the centre sat 0.12 % above the window's and both ends kept at least
1.35 %. The spread fell to 1.456:1, since the fixed off-state parasitics are a
smaller part of a larger unit. Against 3.445 um in the same runs:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| capacitance at code 0, fF | 352.2 (343.0) | 371.0 (361.9) | 332.9 (323.6) |
| capacitance at code 63, fF | 1010.8 (936.8) | 1160.4 (1076.8) | 875.1 (810.1) |
| parallel resistance at code 63, ohm | 2291 (2688) | 1113 (1301) | 4504 (5304) |
| carry at 31 to 32, LSB | 0.037 (0.047) | 0.032 (0.042) | 0.041 (0.053) |

The bank grew from 6257.1 to 6529.1 um2 (+4.3 %) and its extracted wiring from
1112.5 to 1141.4 fF (+2.6 %). DRC in both decks, LVS and the planted fault
coarse_gate_track (caught by LVS) passed.

**The oscillator with that bank.** `signoff sim signoff/hawtc.toml blocks` at each
corner on fecb659 (2026-12-24), with the datasheet's runs with the banks extracted
in brackets:

| figure | row | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| lowest frequency, GHz | range_low | 2.840 (2.893) | 2.676 (2.726) | 3.022 (3.077) |
| highest frequency, GHz | range_high | 3.471 (3.483) | 3.319 (3.329) | 3.637 (3.650) |
| least band overlap, % | band_overlap | 50.0 (54.8) | 39.9 (45.5) | 59.2 (63.4) |
| fine step, kHz | fine_step_low, fine_step_high | 301.2 to 355.2 (301.5 to 352.7) | 302.1 to 351.5 (299.2 to 350.3) | 304.5 to 359.7 (304.8 to 359.3) |
| device stress, V | device_stress | 1.862 (1.862) | 1.787 (1.785) | 1.937 (1.931) |
| crest margin, V | classc_crest_margin | +0.207 (+0.206) | +0.060 (+0.065) | +0.331 (+0.349) |
| amplitude error, % | amplitude | -0.43 (-0.42) | +0.07 (+2.21) | +1.46 (+2.13) |
| clock duty error, % | clock_duty | 0.79 (0.79) | 0.73 (0.73) | 1.08 (1.08) |
| class-B less class-C phase noise, dB | classc_noise | -0.91 (+0.24) | +0.64 (+0.48) | -0.35 (-1.80) |
| FoM, dBc/Hz | fom | 183.2 (183.4) | 183.2 (183.2) | 181.7 (181.8) |
| cold-start lock, us | lock_time | 26.48 (26.48) | 26.48 (26.63) | 26.33 (23.77) |
| reference or limit-cycle spur, dBc | ref_spur | -51.2 (-47.3) | -50.8 (-51.8) | -46.2 (-48.7) |

The loop bench at tt on fecb659 locked (longest PD run 3, PD sum 0, mean of
FB - REF - trip -0.42 ps, peak 3.14 of 4.44 ps, trip -4.23 ps, step_slew 1.6 %,
step_settle 0 %, 16.53 mW).

classc_noise moved onto the wrong side at tt, from +0.24 to -0.91 dB. Class-B's
L(1 MHz) fell from -118.5 to -119.7 dBc/Hz in the band that locks (22), while the
class-C run matched to class-B's amplitude (tail code 32, 0.655 V against 0.678 V)
read -118.5 dBc/Hz. The estimate is known to spread by about 0.3 dB with the kicks'
timing, and the same change moved ff_cold by +1.45 dB, but a met row may not be
given up, and no smaller change that keeps it was found in the session.

**Holds now.** The change is reverted: the unit is two 3.445 um MIMs, and
coarse_lsb stays in `signoff/pending` at ff_cold. A next attempt can take the
layout script of fecb659, which draws any side, and must first find why the
matched class-C run at tt got noisier with the larger unit.
