# DCO bench time

**Failure.** The blocks bench took about 33 CPU minutes a corner in CI, against 20.
Its DCO parts (the tuning run, the amplitude sweep and the final-amplitude run) and
the loop bench's band estimate are single-thread transients of the DCO deck
(`dco_tune.sp`), and their time is almost all transient steps.

## Where the time goes

Runs of each part alone at tt on 5a7135c (2026-12-24), the machine's load average
between 10 and 21 on its 8 cores, CPU seconds from rusage.

| run | simulated | time step | time points | Newton iterations | CPU | netlist expansion |
|---|---|---|---|---|---|---|
| tuning run (`dco.measure`) | 170 ns | 5 ps | 34284 | 107859 | 420 s | 5.9 s |
| amplitude sweep (`dco.amp_sweep`) | 160 ns | 6.25 ps | 25843 | 86573 | 393 s | 4.3 s |
| final amplitude (`dco.tune`, one point) | 65 ns | 5 ps | 13098 | 41405 | 193 s | 5.5 s |
| band estimate (`dco.band_estimate`) | 102 ns | 6.25 ps | 16503 | 55570 | 252 s | 5.2 s |

Every step is at the time step (no rejected points), at about 3.2 Newton iterations
a point, and the device evaluation takes 73 % of the transient. Loading the deck and
its operating point cost about 5 CPU seconds, so merging runs saves little. Of the
497 simulated ns, 364 are settling.

## Settling

The settling windows are set by the extremes, and at ss_hot several are short
already (runs above at ss_hot and ff_cold, and the amplitude in 2 ns bins).

| window | tt | ss_hot | ff_cold |
|---|---|---|---|
| class-C start at the centre codes (tuning run, 25 ns) | amplitude within 0.3 % by 18 ns | amplitude still falling 3 mV a ns at 25 to 30 ns | within 0.1 % by 14 ns |
| class-C start at the loop's codes (sweep, 36 ns) | within 0.2 % by 18 ns | within 0.1 % by 34 ns | within 0.1 % by 12 ns |
| class-C code 32 after 56 (sweep, 32 ns) | within 0.3 % by 26 ns | still rising 0.5 mV a ns at 32 ns | within 0.1 % by 24 ns |
| class-B after the class switch (tuning run, 20 ns) | frequency within 80 kHz by 4 ns | frequency 100 kHz low until 20 ns | 300 kHz high until 15 ns |
| bit, fine and all-on points (tuning run, 4 ns) | frequency within 300 kHz by 5 ns | still rising 50 to 100 kHz a ns at 9 ns | within 400 kHz from 4 ns, ringing |

At ss_hot a class-B step of the tail code from 24 to 32 drops the amplitude to
0.086 V for about 4 ns before it recovers (sweep, ss_hot).

The frequency also carries a pattern at REF's rate: in a settled window at tt the
DCO runs about 30 kHz above its mean while REF is high and 45 kHz below it while REF
is low (final-amplitude run, folded over 45 ns). A window of a few ns reads that
pattern as an error of up to about 40 kHz, which is most of a step of the
proportional bank (32 units, about 1 MHz) or of the class shift.

## Attempts

Each a run of the part at tt beside the baseline, unless a corner is named.

1. Every window of the tuning run cut from 5 to 3 ns (144 ns). The proportional unit
   read 31.53 kHz against 28.90 and the class shift -0.374 MHz against -0.274,
   since the shorter windows sit at other REF phases. Not kept.
2. The same with `.options bypass=1`. The amplitudes rose by 1.5 to 2.3 % (0.838
   against 0.823 V at the centre), so bypass changes the answer. Not kept.
3. A start-up kick of 1.2 pC in place of 0.1 pC. The amplitude settled within 0.2 %
   2 ns earlier (16 against 18 ns), too little to shorten a window. Not kept.
4. The sweep's class-C codes run upwards (32, 40, 56), which saves the 32 ns after
   the step down (148 ns). At ss_hot code 40 read 0.857 V against 0.841, still
   falling 3 mV a ns 20 ns after its step, and the crest margin moved by -9 mV. Not
   kept.
5. The tuning run's six single-bit points, the fine point and the all-on point,
   and the band estimate's eight code points, read over 3 ns after 4.5 ns (7.5 ns
   a point against 9). The first five points of the tuning run and the band
   estimate's centre run as before, so the proportional unit, the class shift, the
   centre's amplitude, stress and power and the loop's initial state are unchanged.
   The band estimate's part is kept. The tuning run's part was reverted, since it
   moves the band that locks at tt (below) and with it the noise, sweep and
   describing-function figures there, for 50 CPU seconds.

## Attempt 5

Runs of the parts alone on 2026-12-24: at tt the old and new code side by side
(load average 15 to 21), at ss_hot and ff_cold the new code against runs of the old
code of the same day. The proportional unit, the class shift, fmax, the stress, the
centre's amplitudes and the power are unchanged to the last digit at every corner.

| figure | tt, before and after | ss_hot | ff_cold |
|---|---|---|---|
| least band overlap (%) | 54.85, 54.57 | 45.47, 45.16 | 63.45, 63.28 |
| fine step over 3.12 to 3.28 GHz (kHz) | 301.5 to 352.7, 300.1 to 351.0 | 299.2 to 350.3, 298.5 to 349.5 | 304.8 to 359.3, 304.3 to 358.7 |
| lowest frequency (GHz) | 2.8930, 2.8931 | 2.7259, 2.7260 | 3.0774, 3.0775 |
| band estimate's fine code at 3.2 GHz, band unchanged | 45.73, 45.66 (band 25) | 19.62, 19.64 (band 10) | 37.92, 38.24 (band 47) |
| tuning run, simulated and CPU at tt | 170 ns, 533 s | 158 ns, 483 s | |
| band estimate, simulated and CPU at tt | 102 ns, 242 s | 90 ns, 234 s | |

The changes lie within the spread that a 1 ns shift of the old windows gives on the
same waveforms (overlap 0.35 points and fine step 2.8 kHz at tt, 0.9 points and
5 kHz at ss_hot).

At tt the band nearest 3.2 GHz sits on a tie. The old table put 3.2 GHz at fine code
46.18 of band 25 and 17.65 of band 26, 14.18 and 14.36 codes from the middle. The new
table gives 47.17 and 18.34, so `lock_band_codes` now picks band 26 at fine code 18,
and the sweep, the describing function and the DCO noise run there at tt. A sweep
at CC 26, CF 18 against the old one at CC 25, CF 46 (tt) moved the class-C amplitude
at code 40 by -1.4 mV, the ratio of the classes by -0.0012, the crest margin by
+1.1 mV and the stress at the top amplitude by -0.4 mV, with the same tail code
(46) for the top amplitude. At ss_hot and ff_cold the codes stay at CC 10, CF 26
and CC 47, CF 34.

The design holds the band estimate's cut alone, 12 % of that run in the loop bench;
the tuning run is as before. Halving the
DCO parts needs the settling windows shorter, and the table above shows that the
extremes need them as they are or longer.
