# The specification's crossings

The blocks bench and the peak detector's mismatch bench, run outside CI at the
crossings of the specification's ranges (corners in `benches/crossings.toml`): each
end of supply and temperature at each process with that process's passives, and
passives against transistors.

| crossing | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ss_cold_hv | ss | 1.89 V | -40 C | high |
| ss_hot_hv | ss | 1.89 V | 125 C | high |
| ff_cold_lv | ff | 1.71 V | -40 C | low |
| ff_hot_lv | ff | 1.71 V | 125 C | low |
| ff_hot_hv | ff | 1.89 V | 125 C | low |
| tt_cold_lv | tt | 1.71 V | -40 C | typical |
| tt_cold_hv | tt | 1.89 V | -40 C | typical |
| tt_hot_lv | tt | 1.71 V | 125 C | typical |
| tt_hot_hv | tt | 1.89 V | 125 C | typical |
| ff_rc_high | ff | 1.89 V | -40 C | high |
| ss_rc_low | ss | 1.71 V | 125 C | low |

The other two ends, ss at 1.71 V and 125 C and ff at 1.89 V and -40 C, are the
sign-off corners ss_hot and ff_cold.

## Runs of 2026-12-25, with the peak detector's bandgap-type target

    signoff sim benches/crossings.toml blocks --corner CROSSING --out DIR
    signoff sim benches/crossings.toml pdmm --corner CROSSING --out DIR

`blocks` on 689dcf6 at ff_hot_hv, ss_hot_hv, ff_cold_lv, tt_cold_lv, tt_cold_hv,
tt_hot_lv, tt_hot_hv, ff_rc_high, ss_cold and ss_cold_hv, and at ff_hot_lv and
ss_rc_low on the same circuits and bench before the describing function's wider
sweep (which does not run there); four to six at once beside other runs, so the CPU
minutes read high. `pdmm`, 30 samples, on 689dcf6 at each crossing, one at a time.
Before the repair, `blocks` at ff_hot_hv on 143e098 (the crossing and row
detector_target, the old ladder) read the detector's trip at +16.29 %, row
detector_target and the amplitude row missed (+11.32 % at tail code 28), and pdmm
there gave no trip in 16 of 30 samples, the search ending 16 % above the target.

| figure | ff_hot_hv | ff_hot_lv | ff_cold_lv | ss_hot_hv | ss_rc_low | ff_rc_high | tt_hot_hv | tt_hot_lv | tt_cold_hv | ss_cold_hv |
|---|---|---|---|---|---|---|---|---|---|---|
| range fmin, fmax (GHz) | 3.078, 3.647 | 3.078, 3.645 | 3.077, 3.648 | 2.726, 3.332 | 3.075, 3.628 | 2.728, 3.349 | 2.894, 3.483 | 2.894, 3.481 | 2.892, 3.484 | 2.723, 3.332 |
| band overlap min (%) | 62.9 | 62.0 | 62.9 | 45.5 | 61.8 | 45.3 | 54.5 | 53.6 | 55.7 | 49.0 |
| fine step min, max (kHz) | 298.1, 351.1 | 290.7, 342.3 | 300.1, 353.7 | 300.4, 351.8 | 288.2, 338.5 | 306.1, 359.6 | 299.3, 350.1 | 292.3, 341.8 | 308.0, 360.5 | 323.4, 379.1 |
| device stress (V) | 2.147 | 1.957 | 1.768 | 1.949 | 1.897 | 1.916 | 1.926 | 1.751 | 1.918 | 1.918 |
| detector trip at AT 0, 8, 15 (%) | +2.33, +1.71, -0.60 | +1.73, +1.22, -1.04 | +1.67, +0.56, -1.18 | -1.78, -2.08, -3.89 | +2.03, +1.77, -0.49 | -1.57, -2.10, -3.42 | -0.24, -0.67, -2.70 | -0.62, -0.99, -2.99 | +0.02, -0.81, -2.34 | -1.20, -1.75, -3.07 |
| wrong detector decisions | 0 | 0 | 5 | 0 | 0 | 0 | 0 | 0 | 0 | 5 |
| tap offset against 1.80 V (%) | +0.16 | -0.23 | -0.18 | +0.14 | -0.26 | +0.18 | +0.15 | -0.18 | +0.17 | +0.17 |
| final tail code, class | 25, C | 27, C | 43, C | 40, C | 30, C | 32, B | 33, C | 35, C | 51, C | 32, B |
| amplitude error (%) | -1.97 | -1.31 | +1.93 | -0.24 | -0.29 | -53.40 | -0.63 | +0.21 | -1.90 | -51.19 |
| pdmm 3 sigma (%) | -4.00 to +6.17 | -4.25 to +5.52 | -4.15 to +4.35 | -7.71 to +1.22 | -3.30 to +5.90 | -7.54 to +0.87 | -6.10 to +3.11 | -6.39 to +2.80 | -5.67 to +2.55 | -6.86 to +1.16 (28 of 30) |
| amplitude and pdmm's 3 sigma (%) | 8.14 | 6.83 | 6.28 | 7.95 | 6.19 | | 6.73 | 6.60 | 7.57 | |
| duty error (%) | 0.31 | 0.44 | 0.99 | 0.78 | 0.93 | 1.07 | 0.71 | 0.77 | 0.94 | 0.72 |
| class-B less class-C at 1 MHz (dB) | +0.36 | -3.84 | -1.67 | +0.96 | +0.44 | +0.14 | -1.07 | +0.51 | +0.79 | +1.12 |
| FoM (dBc/Hz) | 184.3 | 184.0 | 184.6 | 182.8 | 184.1 | 179.9 | 183.5 | 183.7 | 180.5 | 182.3 |
| bandwidth (MHz), jitter (ps) | 1.93, 0.31 | 1.74, 0.32 | 1.41, 0.34 | 1.99, 0.31 | 1.54, 0.32 | 2.16, 0.32 | 2.08, 0.31 | 1.84, 0.31 | 2.31, 0.32 | 2.14, 0.33 |
| lock time (us) | 26.03 | 25.73 | 24.07 | 26.18 | 25.28 | 26.81 | 25.13 | 25.43 | 27.83 | 24.25 |
| bench CPU (min) | 49.8 | 46.9 | 35.3 | 40.4 | 43.8 | 50.1 | 41.9 | 40.3 | 34.4 | 32.6 |

The detector's trip holds within 2.1 % of its target at AT = 8 at every crossing
and within 4 % at AT = 0 and 15, and its tap offset within 0.26 % of the one at
1.80 V. Where class-C reaches the target the amplitude ends within 2 % of it, and
with the 3 sigma of pdmm at the same crossing within 8.2 %. At the two crossings
where `blocks` stops before its figures, the bench's detectors part was run alone
(a scratch script that calls it with the corner's models):

| crossing | trip at AT 0, 8, 15 (%) | wrong decisions | tap offset against 1.80 V (%) | pdmm | what stops `blocks` |
|---|---|---|---|---|---|
| ss_cold | -1.46, -2.01, -3.28 | 5 | -0.18 | no sample gave a value | the BBPD noise measure: "the pair's gm is 1.31e-12 S at mid-integration" |
| tt_cold_lv | -0.29, -1.07, -2.55 | 5 | -0.18 | 8 of 30: mean -2.21 %, sigma 1.06 % | the clock buffer's duty loop at 0.5 V: "duty loop not settled at 0.5 V (VB moves 15.5 mV in the window)" |

Rows missed at these runs:

- Every crossing: fom, as at the sign-off corners (`dco_phase_noise`).
- ff_hot_hv: device_stress (2.147 V) from the tuning run's fixed tail codes, as at
  ff_hot_lv (1.957 V).
- ff_hot_lv, ff_cold_lv and tt_hot_hv: classc_noise (-3.84, -1.67 and -1.07 dB).
- ff_cold_lv and ss_cold_hv: detector_decisions (5 wrong, all at AT = 15, a code the
  registers never set); the same at ss_cold and tt_cold_lv in the detectors part
  alone.
- ff_rc_high and ss_cold_hv: amplitude and amplitude_class. The cold start ends in
  class-B at its fixed code 32, 0.419 and 0.439 V: at ff_rc_high class-C does not
  reach the target even at tail code 63, and at ss_cold_hv it reaches 0.911 V only
  at 63 (design review R30). The detector's trip reads -2.10 and -1.75 % there.
- ss_cold and tt_cold_lv: not judged, since `blocks` stops (table above).

## Runs of 2026-12-23, before the banks were drawn and the target repaired

All on 2026-12-23, one crossing a run, at most two at once, `nice -n 5`:

    signoff sim benches/crossings.toml blocks --corner CROSSING --out build/signoff/cross_CROSSING
    signoff sim benches/crossings.toml pdmm --corner CROSSING --out build/signoff/cross_CROSSING_pdmm

- ss_rc_low: blocks on d87463c (e7534ed with the peak detector's decision count),
  18:27 to 18:54 UTC, ran through; pdmm on d67bd72.
- ff_hot_lv: blocks on a1181c6 (its start-up part loaded bf33d2b's, which takes
  the same path here), 18:41 to 19:10, ran through; pdmm on d67bd72.
- ff_rc_high: blocks on bf33d2b (stopped in the sweep), then on 77945d0 (its
  start-up part loaded at 19:37, the same path here as d67bd72), 19:28 to 20:12,
  stopped in the describing-function part; pdmm on d67bd72, 20:25.
- ss_cold: blocks not rerun through signoff, since its noise part stops it (below);
  the scratch run of its other parts is described under the figures; pdmm on
  77945d0 gave no value.
- `python3 -m pytest -q tests`: 253 passed on bf33d2b; the tests added after it
  passed with `tests/test_dco_sweep.py tests/test_startup.py`, and the whole suite
  again on the final commit.
- Scratch decks (copies of the benches' own decks, outside the repository): the
  start-up part 2 at ff_rc_high to 106 ns, the detector's trip deck at ss_cold and
  ff_rc_high with the comparator's nodes, the trip run with an LVT pair, the
  BBPD noise measure at tt and ss_hot, the tuning deck's code sets at ff_hot_lv at
  lower tail codes, one pdmm sample at ss_cold with its decisions printed.

### Figures of 2026-12-23

| figure | ss_cold | ff_hot_lv | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| range fmin (GHz) | 2.7196 | 3.0993 |  | 3.0958 |
| range fmax (GHz) | 3.4143 | 3.7829 |  | 3.7556 |
| band overlap min (%) | 47.1 | 53.2 |  | 51.1 |
| fine step min (kHz) | 348.4 | 288.2 |  | 283.5 |
| fine step max (kHz) | 410.6 | 338.3 |  | 334.0 |
| prop unit (kHz) | 27.96 | 27.70 |  | 27.03 |
| class-C amplitude, centre, tail 40 (V) | 0.450 | 1.489 |  | 1.385 |
| class-C tail code at 0.99 V |  | 30 | 63 (0.907 V there) | 33 |
| class-C crest margin (V) |  | 0.0872 |  | 0.0008 |
| device stress (V) | 1.722 (tuning run only) | 2.000 |  | 1.934 |
| amplitude error (%) |  | 4.27 |  | 4.31 |
| class-C at the end of the cold start |  | 1 |  | 1 |
| duty error (%) |  | 0.44 |  | 0.93 |
| AHI setup (ns) | 4.61 | 4.76 |  | 4.64 |
| divider fmax (GHz) | under 3.6 | 6.80 |  | 5.20 |
| divider restart latency (ns) | 0.25 | -0.03 |  | 0.15 |
| BBPD offset (ps) | 5.96 | -1.22 | -4.71 | 3.62 |
| BBPD window (ps) | 0.0089 | 0.0086 | 0.0083 | 0.0088 |
| BBPD tau (ps) | 78.1 | 25.2 | 19.6 | 36.1 |
| BBPD noise (fs) |  | 118 |  | 143 |
| start-up margin (x) | 1.92 | 2.41 |  | 2.35 |
| class-B limit (V) | 0.890 | 1.293 |  | 1.347 |
| class-C amplitude settling after the switch (us) | 0.0040 | 0.0042 | 0.0187 (80 ns scratch record) | 0.0000 |
| class-C start-up time (us) | 0.985 | 0.171 |  | 0.790 |
| class-B start-up time (us) | 2.012 | 2.005 |  | 2.005 |
| L(1 MHz) class-C (dBc/Hz) |  | -124.3 |  | -124.1 |
| FoM (dBc/Hz) |  | 183.8 |  | 184.1 |
| class-B less class-C at 1 MHz (dB) |  | -3.47 |  | 0.73 |
| bandwidth (MHz) |  | 1.714 |  | 1.494 |
| jitter (ps) |  | 0.313 |  | 0.318 |
| REF spur (dBc) |  | -50.2 |  | -51.7 |
| lock time (us) |  | 23.02 |  | 25.13 |
| lock time class-B (us) |  | 22.73 |  | 20.17 |
| bench time (s) |  | 1526 |  | 1570 |
| bench CPU (min) |  | 43.7 |  | 44.9 |

ss_rc_low and ff_hot_lv from the blocks bench's printed figures (signoff). ss_cold
from a scratch run of the bench's parts without the noise part (which stops there),
not through signoff: the DCO, detectors, divider and describing-function parts on
a1181c6, the start-up part again on d67bd72; its sweep stopped on the missing top
code (before 77945d0) and its clock buffer run stopped (below), so it has no model,
cold start or noise figures. ff_rc_high's bench stopped in its describing-function
part (below) and printed no figures: its column holds what its decks and the first
run's records give. The detector's figures of these runs, taken with the old
ladder, are replaced by the runs of 2026-12-25 above; the other blocks are the same
circuits, and at ff_hot_lv and ss_rc_low every figure is replaced.

## Failures

### ff_hot_lv: the amplitude sweep's lowest code already over the top amplitude

**Failure.** The blocks bench stopped with "amplitude 1.086 V at tail code 32, the
lowest swept, already reaches 0.99 V" (first run, on e7534ed with the peak
detector's decision count).

**Cause.** The bench's sweep range. The schedule runs class-C at tail codes 40, 56
and 32; at ff_hot_lv the DCO gives 1.354 V at 40 and 1.086 V at 32 (0.034 V a
code), where the top amplitude the loop allows is 0.99 V (1.10 x the target at
AT_MAX). The amplitude loop steps the 6-bit tail DAC below 32, so the design is not
at fault.

**Fix.** Where the schedule's lowest class-C code already reaches the top
amplitude, `dco.amp_sweep` runs class-C again from the start, 8 codes lower each
time, with the schedule's first settling (36 ns, then 3 ns read), and adds the rows
to `dco/amp_sweep.csv`. At ff_hot_lv one more run at 24 read 0.788 V, and the lowest
code for 0.99 V came to 30. At tt, ss_hot and ff_cold the lowest code (32) stays
under 0.99 V (the codes for 0.99 V are 45, 51 and 40), so nothing more runs there.

### ff_rc_high: the class-C amplitude still moved at the end of its window

**Failure.** "class-C amplitude: amplitude 0.3502 then 0.3551 V before 4.6e-08 s,
not settled" (first run).

**Cause.** The bench's window. Part 2 of the start-up run reads the class-C
amplitude over 20 ns after the class switch at 26 ns, and needs its last two 3 ns
spans within 1 %. A scratch copy of that deck run to 106 ns, with the gate bias and
the tail node saved: class-B holds 0.377 V at tail code 32, class-C dips to 0.325 V
after the switch and climbs back to 0.374 V with the tail node, which falls from
0.61 to 0.27 V over 80 ns. The spans before 46 ns differ by 1.4 %; by 66 ns by
0.25 %. The settling into 5 % reads 15.7 ns from a 40 ns window, 18.2 ns from 60 ns
and 18.7 ns from 80 ns.

**Fix.** `startup.osc_window`: where the envelope's last two spans before the end of
the 20 ns window differ by more than 1 % (the same test that stopped the bench),
part 2 runs again with a 60 ns class-C window. At tt, ss_hot and ff_cold the first
window passes that test, so part 2 runs once there, as before.

### ss_cold: the class-B amplitude still moved at the class switch

**Failure.** In the scratch run of ss_cold's parts, "class-B amplitude: amplitude
0.3516 then 0.3478 V before 2.6e-08 s, not settled".

**Cause.** The bench's window again, for class-B: 26 ns from the kick, and at
ss_cold the class-B amplitude at tail code 32 (0.34 V) still falls 1.1 % a span
there.

**Fix.** `startup.osc_window` grows the class-B window the same way (three times,
78 ns), and each window grows once at most; a window still drifting after that
fails as before. The start-up part again at ss_cold (scratch, on d67bd72) ran part
2 twice, 46 then 98 ns: class-B 0.340 V within 11.9 ns to 90 %, class-C 0.319 V
within 4.0 ns, the class-C time 0.985 us (its gate bias). At tt, ss_hot and ff_cold
both windows pass at once, so part 2 runs once there.

### ff_rc_high: no class-C code up to 56 reaches the top amplitude

**Failure.** With the window mended, "no swept class-C tail code reaches the top
amplitude 0.990 V" (run on bf33d2b).

**Cause.** The bench's sweep range again, at the other end: class-C gives 0.427,
0.553 and 0.827 V at codes 32, 40 and 56 (high resistors take the bias currents
down: the pair carries 2.35 mA at code 40, against 6.31 mA at ff_hot_lv). The loop
can run the DAC up to 63, where the amplitude loop rails.

**Fix.** Where the schedule's highest class-C code falls short of the top amplitude,
the sweep runs class-C once more at code 63. Where 63 reaches it, the code is
interpolated as before; where it does not, the loop rails at 63 with the largest
amplitude it can hold, and the stress and crest margin are read there
(`tail_top_classc` = 63, and `amp_top_rail_v` gives that amplitude). Not triggered
at tt, ss_hot or ff_cold, where code 56 is over 0.99 V.

### ff_rc_high: the describing function's tail sweep ends at 0.9 V

**Failure.** With the sweep mended, "at 0.815 V the tail rises past 0.9 V, the end
of the sweep" (run on 77945d0), from the describing-function part's operating point
(`df.Sweep.operating`).

**Cause.** The bench's range, by the message: the part's grid of tail voltages
ends at 0.9 V, and at 0.815 V the pair's mean current meets the DAC's only above it.
At ff_rc_high VDD is 1.89 V and VCT with it, and the sweep's class-B tail already
sits at 0.60 to 0.64 V. The same stopped ff_hot_hv ("at 0.705 V the tail rises past 0.9
V"), where the centre tap sits near 1.37 V.

**Fix.** Where an operating point lies above the sweep's last tail voltage, the part
runs both class sweeps again up to 1.3 V on the same grid (`df.VT_TOP_WIDE`). At tt,
ss_hot and ff_cold every point lies under 0.9 V and the part takes the old path.
ff_rc_high and ff_hot_hv now run through.

### ss_cold: the BBPD noise measure finds the pair off at mid-integration

**Failure.** "bbpd_noise: the pair's gm is 1.31e-12 S at mid-integration" (first
run).

**Cause.** The measure's premise. It takes the StrongARM pair's white noise at one
bias point, half-way through the integration (REF's rise to the first latch output
below 0.9 VDD), refers it through the mean gm of the two devices, and divides by the
slope of fbd - fbbd at its zero crossing. From the bench's own deck at ss_cold: the
integration takes 174 ps, and in it the input inverters' outputs pass each other at
0.1 V, below both thresholds. fbbd falls within about 50 ps of REF's edge, while
fbd (first kicked to -0.37 V) needs about 200 ps to rise to 0.9 V through its
0.84/0.37 um PMOS. At mid-integration (87 ps) the gates sit at 0.083 and 0.130 V:
both devices are off (1.2 and 1.4 pS). The pair integrates one side and then the
other, not both about a common bias. The BBPD itself decides cleanly there: a
5.96 ps offset and a 0.009 ps window (re-read from the first run's sweep records).

The same deck run at tt and ss_hot (scratch, `noise.bbpd_noise` alone) shows the
premise is loose there too: at mid-integration one device is off (gate at -0.41 V
at tt, -0.30 V at ss_hot) and the other conducts (1.69 and 1.04 mS), so the mean gm
is half the conducting device's. The BBPD noise then reads 106 fs at tt and 143 fs
at ss_hot, against a jitter row of 2.5 ps.

**Status.** Open. A measure that integrates the pair's noise and its sensitivity to
FB's timing over the integration would hold at every corner, but it changes the
figure at the sign-off corners and was not built here. Balanced input inverters
(a wider PMOS) would bring the crossing up at ss_cold; they move the trip offset at
every corner (note on the BBPD's trip offset) and were not tried.

### ss_cold: the clock buffer latches at 0.5 V

**Failure.** With the noise part left out (a scratch run of the bench's other parts
at ss_cold, not through signoff), the clock buffer's duty run stopped: "duty: fewer
than 4 rising edges in 7.5e-08..7.99e-08 s", at the 0.50 V differential peak step.

**Cause.** The circuit. At 0.90 V CK and CKB switch rail to rail; after the step to
0.50 V at 40 ns CK stays at 0 to 6 mV and CKB at 1.69 to 1.72 V for the whole 40 ns,
and both switch again after the step to 1.25 V (clkbuf_duty deck at 15 uA). The
chain's gain at 3.2 GHz at ss, -40 C and 1.71 V no longer overturns the
cross-coupling at the last stage's inputs, as in the note on the buffer's latching.
0.50 V is the target at AT = 0, which the registers allow.

**Status.** Open; the clock duty row cannot be judged at ss_cold. Less
cross-coupling or more gain in the chain would need the duty loop and the
buffer's runs at every corner again.

### ss_cold and ff_rc_high: the peak detector's comparator does not decide at AT = 15

**Failure.** In the detector's trip run, AHI held its last value through all nine
levels at AT = 15: 1 at ss_cold (wrong where S - R = -31.0 and -14.4 mV), 0 at
ff_rc_high (wrong at the five levels from S - R = +26.1 to +125.5 mV). These count
in `pd_trip_wrong`.

**Cause.** The circuit, at a code the registers never set (AT_MAX = 8). S and R sit
at 0.59 to 0.79 V (ss_cold) and 0.73 to 0.92 V (ff_rc_high) at AT = 15, and the
comparator's PMOS pair (8/0.5 um, sources at VDD through the clocked tail) has too
little overdrive at -40 C. A scratch copy of the trip deck with the comparator's
internal nodes saved, ff_rc_high: at AT = 8 the outputs part within 1.5 ns of REF's
rise; at AT = 15 and 1.00 x the target, OS is at 0.10 V and OR at 0.71 V 4.9 ns
after REF's rise, so the NAND latch is never set before REF falls.

**Candidate, not taken.** The pair as `sky130_fd_pr__pfet_01v8_lvt` at the same
size (scratch trip decks on the same tree):

| corner | AT = 15 wrong | trip error at AT 0 / 8 / 15, kit pair | the same, LVT pair |
|---|---|---|---|
| tt | 0 | -0.98 / -0.42 / -1.78 % | -1.08 / -0.30 / -1.62 % |
| ss_hot | 0 | -0.59 / +0.42 / -1.04 % | -0.74 / +0.48 / -0.95 % |
| ff_cold | 0 | +0.21 / +0.50 / -0.81 % | +0.26 / +0.73 / -0.52 % |
| ss_cold | 2, LVT 0 | -11.9 / -11.2 / -12.0 % | -12.0 / -11.1 / -11.9 % |
| ff_rc_high | 5, LVT 0 | - / -4.4 / - % | -5.4 / -4.3 / -5.2 % |

It is not committed: its mismatch offset (pdmm), the AHI setup time and the tank
load were not run, and the whole blocks bench and pdmm would have to run again at
tt, ss_hot and ff_cold. With the bandgap-type target the AT = 15 decisions are still
wrong at the cold crossings at low supply or slow transistors: 5 at ss_cold,
ss_cold_hv, ff_cold_lv and tt_cold_lv, none at ff_rc_high (runs of 2026-12-25).

### The detector's target moved with the corner

**Seen.** The trip at AT = 8 read -11.2 % at ss_cold, -4.4 % at ff_rc_high, +7.6 %
at ff_hot_lv, +9.2 % at ss_rc_low and +16.3 % at ff_hot_hv, against -0.4, +0.4 and
+0.5 % at tt, ss_hot and ff_cold: the ladder across VDD and its share of IREF_PD
cancelled only for the sign-off corners' pairing of supply, temperature and
resistors.

**Fix.** A bandgap-type tap current inside the detector (note on the target and the
supply). The trip now reads -2.1 to +1.8 % at AT = 8 over every crossing.

### ss_cold: pdmm finds no trip

**Failure.** Every sample printed "pdmm: no trip; 5 of 9 decisions above, AHI against
the latch 1 times".

**Cause.** The deck's read time. It reads the latch 2 ns after each REF rise and
moves the amplitude at once. At sample 1 the fifth step (0.765 V, 0.4 mV from the
trip) read Q = 1.71 V, but AHI then carried 0 into the sixth: the comparator had not
decided 2 ns after REF's rise, and decided after the amplitude had moved. The logic
reads AHI at REF's fall, 5 ns after the rise.

**Status.** Open. A later read leaves S less time to settle before the next
decision and changes the deck at the sign-off corners; not done. With the
bandgap-type target (runs of 2026-12-25) no sample gives a value at ss_cold, 2 of
30 give none at ss_cold_hv and 22 of 30 at tt_cold_lv, each with AHI against the
latch.

### ss_cold: the divider stalls at 15 uA

**Seen.** In the divider's frequency steps (0.9 V, 15 uA) D2 made two edges at 3.6
GHz and stopped high, so div_fmax reads under 3.6 GHz; in the span run the
divide-by-2 ran at 20 uA and stopped at 10 uA (5 of 8 cases failed). The latency
run at 3.2 GHz and 15 uA divided. ss_cold's DCO reaches 3.41 GHz.

**Status.** Open, a circuit matter (the CML divider's current and headroom at ss and
-40 C); with the bias block's own current it gives no output at 3.2 GHz, so the
loop fails to lock at ss_cold.

### ss_cold: the fine step over 400 kHz

**Seen.** fine_step_max 410.6 kHz against the row's 400 kHz (the bands that reach
into 3.12 to 3.28 GHz), 348.4 kHz at the least; the range sits at 2.72 to 3.41 GHz.

**Status.** Open, not diagnosed.

### ff_hot_lv: device stress 2.00 V in the tuning run

**Failure.** Row device_stress missed, 1.9995 V against 1.95 V; the sweep's stress
at the top class-C amplitude is 1.768 V and class-B's at code 32 1.791 V.

**Cause.** The bench's stand-in for the amplitude loop. The tuning run holds tail
code 40 at the centre code set and 29 over the range, where the DCO gives 1.489 V
at the centre and 1.322 V at the top of the range at ff_hot_lv, 50 % and 34 % over
the 0.99 V that the loop allows. A scratch run of the tuning deck's code sets
(stress over each window): the centre at 40, 1.489 V, 2.000 V (TP to VSS); the
centre at 29, 1.107 V, 1.792 V; CC = CF = CP = 0 at 29, 1.396 V, 1.953 V; the same at
21, 0.991 V, 1.738 V; everything on at 29, 0.914 V, 1.735 V. At amplitudes the loop
can hold the stress stays under 1.80 V.

**Status.** Open. A tuning run that lowers a code set's tail where its amplitude is
over the top amplitude would also run at ff_cold, whose centre reads about 1.01 V
at code 40, and so change the CI path there; it was not built.

### ff_hot_lv: class-C noisier than class-B by 3.5 dB

**Failure.** Row classc_noise missed, -3.47 dB.

**Seen.** Class-C matched to class-B's amplitude runs at tail code 31 (1.055 V) and
reads -117.9 dBc/Hz at 1 MHz, where its tail DAC's term is -119.5 dBc/Hz through a
tail pushing of -6.45 MHz/mA. At its default code 40 the pushing reads -1.26 MHz/mA
and in class-B -1.87 MHz/mA; at ss_rc_low the matched run read +0.08 MHz/mA.

**Status.** Open, not diagnosed: whether the matched run's pushing is the core's or
the estimate's spread (note on the baseband terms from pushing) needs a run of the
matched point with other kick times.

## Not run

The loop bench, the logic and the flow at the crossings; the blocks bench past its
noise part at ss_cold and past its clock buffer part at tt_cold_lv, so the amplitude
row is not judged there; the sweep at ss_cold with the top code.
