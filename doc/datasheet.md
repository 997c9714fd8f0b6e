# HAWTC datasheet

HAWTC multiplies a 100 MHz reference by 32 to 3.2 GHz for the 6.4 Gb/s half-rate
serializer of a SKY130 link chip. A bang-bang phase detector drives a digital loop
filter with two gears and a sigma-delta fine path, which tunes an NMOS class-C LC
oscillator through coarse, fine and proportional capacitor banks. The oscillator
starts in class-B, its amplitude is held by a peak detector and a tail-current DAC,
and it falls back to class-B when class-C can't reach the amplitude target.

Every figure below names the run that made it. The coarse and fine banks are drawn
and extracted, and every deck that holds them simulates their extracted netlists;
the other blocks are schematics with junction areas and estimated wire loads. The
first tables of the results come from runs with the banks extracted; the sections
after them from the schematic runs before the banks were drawn, as each says.
Bandwidth, lock time, jitter and spur come from the model fitted to the block
simulations of the same run at the same corner. Jitter, phase noise and FoM are
estimates from simulated sensitivities and device noise, since ngspice has no
periodic noise analysis and its devices are silent in a transient.

## Operating conditions

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss_hot | slow | 1.71 V | 125 C | high |
| ff_cold | fast | 1.89 V | -40 C | low |

## Ports

The PLL is the analog top `hawtc_pll` (`circuits/hawtc_pll.sp`) beside the logic
`hawtc_ctrl` (`rtl/`). The codes between them (CC, CF, CP, TAIL, CLASSB, AT, EN, RSTN,
PD, AHI, FB) stay inside; the block interfaces document gives their levels.

| port | direction | width | meaning |
|---|---|---|---|
| VDD, VSS | supply | | 1.8 V +-5 % and ground |
| REF | in | 1 | 100 MHz reference, CMOS; the logic's clock and the detector's reference |
| ARSTN | in | 1 | asynchronous reset, active low; the presets load while it is low |
| ADDR, WDATA, WE | in | 4, 16, 1 | register write on REF's rising edge |
| RDATA | out | 16 | register read of ADDR |
| P_EN, P_MODE, P_LOOP | in | 1, 2, 1 | reset values of EN and MODE; 1 starts in the closed loop from the presets |
| P_CC, P_CFI, P_CFF, P_TAIL, P_CLASSB, P_AT | in | 6, 6, 12, 6, 1, 4 | codes in reset; integrator P_CFI + P_CFF / 4096 |
| P_OVR_GEAR, P_GEAR, P_KP | in | 1, 2, 5 | gear override, gear, low-gear proportional units |
| CK, CKB | out | 1 each | 3.2 GHz clock pair, CMOS, into the serializer's 100 fF each |
| LOCK | out | 1 | lock declared |
| FALLBACK | out | 1 | class-C given up for class-B |

A cold start ties P_LOOP = 0, P_MODE = 0, P_EN = 1, P_CFI = 32, P_CFF = 0,
P_OVR_GEAR = 0 and P_AT to the target.

## Registers

Bits not listed read 0 and ignore writes. Reset values are loaded while ARSTN is low.

| address | name | bits | reset | meaning |
|---|---|---|---|---|
| 0 | CTRL | [0] EN, [2:1] MODE, [3] RELOCK_EN, [4] OVR_CC, [5] OVR_CF, [6] OVR_CP, [7] OVR_TAIL, [8] OVR_GEAR, [10:9] GEAR | P_EN, P_MODE, 1, 0, 0, 0, 0, P_OVR_GEAR, P_GEAR | MODE 0 auto, 1 force class-B, 2 force class-C, 3 open loop; GEAR 0 high, 1 low, 2 step |
| 1 | CC | [5:0] | P_CC | coarse band with OVR_CC |
| 2 | CF | [6:0] | 32 | fine units on with OVR_CF, held at 64 |
| 3 | CP | [5:0] | 16 | proportional units on with OVR_CP, held at 32 |
| 4 | TAIL | [5:0] TAIL, [8] CLASSB | P_TAIL, P_CLASSB | test register: tail code and class with OVR_TAIL, held at TAIL_MAX |
| 5 | AT | [3:0] | P_AT | amplitude target 0.50 + 0.05 AT V, held at AT_MAX |
| 6 | KP | [4:0] | P_KP | low-gear proportional units |
| 7 | KI_HI | [11:0] | 1280 | high-gear integral step in 1/4096 fine unit |
| 8 | KI_LO | [11:0] | 5 | low- and step-gear integral step |
| 9 | LOCKWIN | [15:0] | 256 | lock window in REF cycles; 0 never declares lock |
| 10 | LOLMASK | [0] | 0 | holds off loss of lock |
| 11 | STATUS | [3:0] state, [4] lock, [5] sticky loss of lock, [6] fallback, [8:7] gear in effect, [9] sticky gear shift, [10] shift waiting, [11] loss of lock masked | | writing 1 to bit 5 or 9 clears it |
| 12 | CODES0 | [5:0] CC, [12:6] fine units on | | read only |
| 13 | CODES1 | [5:0] proportional units on, [11:6] TAIL, [12] CLASSB | | read only |
| 14 | INTEG | [15:10] integer part, [9:0] fraction | | read only |
| 15 | BAND | [5:0] class-B band from the search | | read only |

AT and P_AT above AT_MAX read and act as AT_MAX, and TAIL and P_TAIL above TAIL_MAX as
TAIL_MAX. The TAIL override is a test register: it bypasses the amplitude control,
which stops at AT's target, so a class-C tail code above the one that reaches the
target at AT_MAX can drive the tank past its stress limit. TAIL_MAX is 63, no clamp,
until the stress run gives the highest safe code.

## Loop

The logic runs on REF. The detector's sign reaches the filter one REF cycle after
its edge, and the codes move the oscillator right after, so the loop latency is one
cycle. The filter has a high gear for acquisition and a low gear for lock, with a
proportional path of one CP unit (about 28 kHz) and an integral path through a
first-order sigma-delta on the fine bank. A step gear (16 CP units) is used by the
transistor loop bench to show lock and the 20 ps step within a short run.

The loop bench (`loop`) makes the specification's two runs at its corner. It takes
the coarse band from a band model in the DCO deck, then the fine step, the step
gear's span and the fine code from one code-stepped transient in its own deck after
30 ns of settling, and trims the fine code's fraction in an open-loop run. The
transistor run then runs every block on transistors with the logic cosimulated: REF
is placed at the detector's trip, the loop settles 4 cycles and is judged over the
next 12, REF steps 20 ps later at cycle 18, and the run goes on until the step has
settled into the lock band and held it 4 cycles. Lock is judged by no PD run over 4,
the PD sum within 4, the mean of FB - REF - trip within 1 ps and its peak within the
lock band 2D + u + 0.5 ps, where D is the step gear's phase move a cycle and u the
fine unit's. The settling run closes the same loop with the oscillator's blocks and
both dividers behavioural, fitted in the same bench to the transistor stepped run's
fine step, span, frequency and amplitude, and the detector, peak detector, clock
buffer and bias on transistors; it starts from the presets with REF 20 ps late and
is judged over its last 12 cycles against its own trip. `locked` needs both runs.
The model runs the transistor run's step from the same presets, steps and trip,
noiseless, for rows step_slew and step_settle. The trip is the loop's static phase
offset.

## Start-up

After reset the sequencer enables the bias and starts the oscillator in class-B,
searches the coarse band by counting FB against REF (seven decisions, the last at
half a band, pick the nearest band), switches to class-C, runs the amplitude control until the peak
detector's AHI settles and acquires in the high gear. A band check follows every entry
into ACQUIRE. When class-C can't reach the amplitude target, the sequencer falls back to
class-B, sets the fallback bit and locks there. The sequence is in the
block interfaces document, section Sequence.

## Results

The coarse and fine banks are drawn (`layout/`, plots `layout_hawtc_dco_coarse.png`
and `layout_hawtc_dco_fine.png`), DRC-clean in both decks and LVS-matched
(`signoff run signoff/hawtc_dco_coarse.toml` and `hawtc_dco_fine.toml`: the fine
bank on 2026-12-23, the redrawn coarse bank on 2026-12-24). The coarse LSB, the
bank's differential capacitance step small signal at 3.2 GHz, is 9.43, 11.35 and
7.72 fF at tt, ss_hot and ff_cold, within 0.08 to 0.22 % of the step on a 1.5 nH
test tank (9.44, 11.36 and 7.74 fF); the fine unit on that tank is 0.328, 0.322 and
0.332 fF. coarse_lsb is missed at ff_cold (listed in `signoff/pending`).

### Every row of the specification

Each row at each corner with its limit, its worst margin and its source. "Extracted"
means a transistor run with the coarse and fine banks extracted and every other block
a schematic; "model" means the model fitted to the `blocks` run of the same corner.
The runs: `blocks` (B) and `loop` (L), the clean-clone CI run of a5496e6 (2026-12-25,
`.ci/run`), the same figures as `signoff sim` of `blocks` at each corner with the
bandgap-type target and of `loop` at tt on b9872d6 but for the amplitude at ss_hot
and ff_cold (-0.51 and +2.13 % with the final-amplitude run before the power step
was added to it); `pdmm`, `logic`
and `flow` as named; `prop_step` and `bbpd_sign` (P), `signoff sim` at each corner on
bfba4ef.

| row | limit | tt | ss_hot | ff_cold | worst margin | source |
|---|---|---|---|---|---|---|
| range_low | at most 3.12 GHz | 2.893 | 2.726 | 3.077 | 43 MHz | extracted, B |
| range_high | at least 3.28 GHz | 3.483 | 3.329 | 3.650 | 49 MHz | extracted, B |
| band_overlap | at least 30 % | 54.8 | 45.5 | 63.4 | 15.5 points | extracted, B |
| fine_step_low | at least 200 kHz | 301.5 | 299.2 | 304.8 | 99.2 kHz | extracted, B |
| fine_step_high | at most 400 kHz | 352.7 | 350.3 | 359.3 | 40.7 kHz | extracted, B |
| amplitude | within 10 % | -0.42 | -0.54 | +2.11 | 7.89 points | extracted, B |
| amplitude_class | class-C | class-C | class-C | class-C | | extracted and model, B |
| detector_offset | 3 sigma within 10 % | -5.28 to +3.26 % | | | 4.72 points | schematic, `pdmm` at tt, 30 samples, `signoff sim` on 689dcf6 |
| clock_duty | at most 5 % | 0.79 | 0.73 | 1.08 | 3.92 points | extracted, B |
| bandwidth | 1 to 3 MHz | 2.12 | 1.67 | 2.19 | 0.67 MHz | model, B |
| lock_time | at most 40 us | 26.48 | 26.48 | 23.77 | 13.5 us | model, B |
| jitter | at most 2.5 ps | 0.31 | 0.32 | 0.32 | 2.18 ps | model from device noise, B |
| jitter_stretch | at most 2.0 ps (stretch) | 0.31 | 0.32 | 0.32 | 1.68 ps | model from device noise, B |
| ref_spur | at most -45 dBc (stretch) | -47.2 | -48.4 | -48.8 | 2.2 dB | model, B |
| jitter_classb | reported | 0.32 ps | 0.33 | 0.32 | | model from device noise, B |
| lock_time_classb | reported | 22.73 us | 22.73 | 20.17 | | model, B |
| startup_margin | reported | 2.22 | 1.91 | 3.10 | | extracted, describing function, B |
| classb_vlimit | reported | 1.29 V | 1.28 | 1.31 | | extracted, describing function, B |
| fom | at least 185 dBc/Hz (stretch) | 183.4 | 183.2 | 181.8 | -3.2 dB, not met | extracted, estimate from device noise, B |
| device_stress | at most 1.95 V | 1.862 | 1.785 | 1.931 | 19 mV | extracted, B |
| lock_typical | locked at tt | yes | | | | extracted, transistor and settling runs, L |
| lock | locked | yes | yes | yes | | extracted, transistor and settling runs, L |
| power | at most 26 mW at tt | 22.20 | | | 3.80 mW | extracted analog 14.55 mW at tail code 40 (L) and the flow's 7.65 mW |
| step_slew | within 20 % | 6.24 | 2.49 | 0.34 | 13.8 points | model against the extracted transistor run, L |
| step_settle | within 20 % | 15.4 | 8.3 | 0 | 4.6 points | model against the extracted transistor run, L |
| logic | no failure | 0 of 23 | | | | RTL against the model fitted at tt, CI run of ffdc89e |
| flow_setup | at least 0 | -11.78 ns slow, -1.73 fast | | | -11.78 ns, not met | routed, `flow/run.py` on 3ed0703 |
| flow_hold | at least 0 | +0.38 ns slow, +0.11 fast | | | 0.11 ns | routed, `flow/run.py` on 3ed0703 |
| flow_violations | none | 0 | | | | routed, `flow/run.py` on 3ed0703 |

The project's own rows:

| row | limit | tt | ss_hot | ff_cold | worst margin | source |
|---|---|---|---|---|---|---|
| classc_crest_margin | at least 0 V | +0.206 | +0.065 | +0.349 | 65 mV | extracted, B |
| classc_noise | at least 0 dB | +0.23 | +0.29 | -1.80 | -1.80 dB, not met | extracted, estimate from device noise, B |
| detector_decisions | none wrong | 0 | 0 | 0 | | schematic, B |
| detector_target | within 3 % | -0.24 | -2.33 | +0.85 | 0.67 points | schematic, B |
| detector_supply | within 1 % | 0.00 | -0.16 | +0.16 | 0.84 points | schematic, B |
| power_tail_step | reported, in the goal below | +0.36 mW (code 42 against 40) | | | | extracted, B |
| prop_unit | 17.3 to 38.8 kHz | 28.61 | 28.72 | 28.44 | 10.1 kHz | schematic, small signal, P |
| bbpd_decisions | none wrong | 0 | 0 | 0 | | schematic, P |
| coarse_lsb | 8.47 to 12.7 fF | 9.43 | 11.35 | 7.72 | -0.75 fF, not met | extracted, `signoff run signoff/hawtc_dco_coarse.toml`, CI run of ffdc89e |
| fine_unit | 0.206 to 0.412 fF | 0.328 | 0.322 | 0.332 | 0.080 fF | extracted, `signoff run signoff/hawtc_dco_fine.toml`, CI run of ffdc89e |

Row power at tt adds the flow's estimate of the logic, 7.65 mW, to the analog
power of the transistor loop at its preset tail code 40, 14.55 mW: 22.20 mW (L).
The logic's cold start ends at code 42 at tt, which adds 0.36 mW (row
power_tail_step), so the goal power_at_final_tail_mw reads 22.56 mW against 26.
The clean-clone CI run of a5496e6 (2026-12-25) was green, ended SIGNOFF OPEN
(flow_setup, classc_noise at ff_cold and coarse_lsb at ff_cold, all on
`signoff/pending`), met both goals, caught the three faults of the design and the
coarse bank's layout fault, and took 78.2 minutes and 357.9 CPU minutes on 8 cores
alone on the machine (`blocks` 36.5, 35.3 and 39.6 and `loop` 64.2, 56.1 and 82.0
CPU minutes at tt, ss_hot and ff_cold, `flow` 29.0).

The goal amplitude_with_offset_pct, the worst amplitude plus the detector's 3 sigma
offset, comes to 2.11 + 5.28 = 7.39 % against 10. At the crossings of supply and
temperature (note on the crossings) the detector's trip at AT = 8 holds within -2.1
to +1.8 % and the amplitude, where class-C reaches the target, within -2.0 to +1.9
%.

### With the banks extracted

The peak detector changed after these runs (bandgap-type target), and the figures
that moved with it are in the table above: the amplitude, the detector's rows, the
spur, classc_noise and the lock time at ss_hot.

Runs of 2026-12-24, `signoff sim signoff/hawtc.toml BENCH --corner C` on the commit
that brought the extracted banks into the decks, with the tank padding at 14.19 um
square: `blocks` at each corner and `loop` at each corner.

| figure | row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| lowest frequency, all units on | range_low | at most 3.12 GHz | 2.893 | 2.726 | 3.077 |
| highest frequency, all units off | range_high | at least 3.28 GHz | 3.483 | 3.329 | 3.650 |
| least overlap of adjacent bands | band_overlap | at least 30 % | 54.8 | 45.5 | 63.4 |
| smallest fine step over the bands serving 3.12 to 3.28 GHz | fine_step_low | at least 200 kHz | 301.5 | 299.2 | 304.8 |
| largest fine step over the same bands | fine_step_high | at most 400 kHz | 352.7 | 350.3 | 359.3 |
| proportional unit at 3.2 GHz | reported | | 28.9 kHz | 27.6 | 28.9 |
| class-B minus class-C frequency | reported | | -0.27 MHz | +0.06 | -0.98 |
| device stress | device_stress | at most 1.95 V | 1.862 | 1.785 | 1.931 |
| class-C crest margin at the top amplitude | classc_crest_margin | at least 0 V | +0.206 | +0.065 | +0.349 |
| serializer clock duty error | clock_duty | at most 5 % | 0.79 | 0.73 | 1.08 |
| start-up margin, class-C at tail code 40 | startup_margin | reported | 2.22 | 1.91 | 3.10 |
| class-B voltage-limited amplitude | classb_vlimit | reported | 1.29 V | 1.28 V | 1.31 V |
| EN to 90 % of the class-B amplitude, on transistors | reported | within BIAS and CLASSB (4 us) | 2.01 us | 2.01 | 2.00 |
| amplitude against 0.90 V at the logic's final tail code | amplitude | within 10 % | -0.42 % (0.896 V, code 42) | +2.21 % (0.920 V, code 43) | +2.13 % (0.919 V, code 41) |
| DCO phase noise at 1 MHz, band that locks, class-C and class-B | reported | | -121.9 and -118.5 dBc/Hz | -121.4 and -118.4 | -120.6 and -120.9 |
| class-B's phase noise less class-C's at class-B's amplitude | classc_noise | at least 0 dB | +0.24 | +0.48 | -1.80, not met |
| oscillator FoM at 1 MHz, class-C | fom | at least 185 dBc/Hz (stretch) | 183.4 | 183.2 | 181.8 |
| divider jitter, detector noise | reported | | 331 fs, 106 fs | 488, 143 | 307, 78 |
| cold-start lock, class-C (model) | lock_time | at most 40 us | 26.48 us | 26.63 | 23.77 |
| low-gear bandwidth (model) | bandwidth | 1 to 3 MHz | 2.12 | 1.67 | 2.19 |
| jitter, 10 kHz to 50 MHz (model) | jitter, jitter_stretch | at most 2.5 ps (2.0 stretch) | 0.31 | 0.32 | 0.32 |
| largest reference or limit-cycle spur (model) | ref_spur | at most -45 dBc (stretch) | -47.3 | -51.8 | -48.7 |
| transistor loop locked | lock_typical (tt), lock | locked | yes | yes | yes |
| longest PD run, PD sum over the last 12 cycles | lock | at most 4, within 4 | 3, +0 | 4, +0 | 3, +0 |
| detector trip, the static phase offset (FB - REF) | reported | | -3.99 ps | -4.92 ps | -6.60 ps |
| mean of FB - REF - trip | lock | within 1 ps | -0.18 ps | +0.22 ps | +0.15 ps |
| peak of FB - REF - trip, against the lock band | lock | within the band | 2.85 of 4.45 ps | 2.97 of 4.37 ps | 3.23 of 4.48 ps |
| supply power at lock with the logic's 2.0 mW | power | at most 26 mW at tt | 16.52 mW | 15.44 mW | 17.81 mW |
| `blocks` CPU time and wall time | reported | | 42.0 CPU min, 24.2 min | 41.5, 23.4 | 47.9, 27.5 |
| `loop` CPU time and wall time | reported | | 51.4 CPU min, 42.3 min | 56.9, 44.7 | 73.4, 61.2 |
| `loop`: band estimate, stepped run, latency run, lock run | reported | | 306, 679, 216, 1335 s | 370, 688, 439, 1177 s | 431, 1184, 445, 1604 s |

In the clean-clone CI run of 2026-12-24 on d474346 (`.ci/run`, 74.6 minutes and 366.6
CPU minutes in all) the same benches took 50.0, 47.6 and 55.1 CPU minutes (`blocks`)
and 58.9, 54.4 and 73.2 (`loop`) at tt, ss_hot and ff_cold, and gave the same rows.
The runs of the table shared the 8 cores: three `blocks` runs beside the `loop` run at tt, then the `loop` runs at ss_hot and ff_cold beside two `blocks` runs at the crossings (note on the crossings), so their times are longer than alone.
With the extraction, class-C's phase noise at 1 MHz at ff_cold rose from -122.0 to
-120.6 dBc/Hz and class-B's fell from -119.5 to -120.9, which is not diagnosed
(listed in `signoff/pending`); the figures at tt and ss_hot moved by 0.5 dB or less.
The loop deck runs on ngspice's default solver: KLU needed about 32 Newton
iterations a time point in its latency run with the coarse bank's wiring (note on KLU
and the drawn coarse bank).

### Before the banks were drawn

The tables below come from runs of 2026-12-23 on schematics, `signoff sim
signoff/hawtc.toml BENCH --corner C`: `blocks` at each corner on commit a637404,
`loop` at tt on 14cbdb8 and at ss_hot and ff_cold on f0d8d00 (the circuits and the loop bench as on a637404; only the sequencer's BIAS time changed after f0d8d00), `pdmm` at tt on f0d8d00, and `tb/run_logic.py` on a637404. The sign-off
row that judges each figure is named in the second column; "reported" marks a
figure that no row limits. Rows marked (model) come from the model fitted in the
same `blocks` run at that corner, and noise figures are estimates from device noise.
Rows not met stand in `signoff/pending` with their reason.

### Oscillator and banks (`blocks`)

| figure | row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| lowest frequency, all units on | range_low | at most 3.12 GHz | 2.900 | 2.723 | 3.099 |
| highest frequency, all units off | range_high | at least 3.28 GHz | 3.594 | 3.414 | 3.795 |
| least overlap of adjacent bands | band_overlap | at least 30 % | 49.2 | 38.8 | 58.6 |
| smallest fine step over the bands serving 3.12 to 3.28 GHz | fine_step_low | at least 200 kHz | 299.9 | 294.9 | 305.8 |
| largest fine step over the same bands | fine_step_high | at most 400 kHz | 350.8 | 347.2 | 359.9 |
| proportional unit at 3.2 GHz | reported | | 28.8 kHz | 27.3 | 28.8 |
| class-B minus class-C frequency | reported | | -0.43 MHz | -0.02 | -1.27 |
| device stress: worst of the tuning run, class-C at 1.10 x the AT_MAX target and class-B at code 32 | device_stress | at most 1.95 V | 1.856 | 1.785 | 1.932 |
| the same, class-C at the top amplitude alone, at tail code | reported | | 1.856 V, 45 | 1.785 V, 46 | 1.932 V, 44 |
| class-C crest margin at the top amplitude (threshold less gate-to-drain voltage) | classc_crest_margin | at least 0 V | +0.219 | +0.060 | +0.341 |
| class-C over class-B amplitude per mA, band that locks, tail code 40 | reported | | 1.007 | 1.006 | 1.021 |
| conduction angle, class-C and class-B | reported | | 166 and 170 degrees | 175 and 179 | 149 and 160 |
| tail voltage, class-C and class-B | reported | | 0.241 and 0.573 V | 0.235 and 0.486 | 0.277 and 0.681 |
| serializer clock duty error | clock_duty | at most 5 % | 0.79 | 0.73 | 1.08 |

The describing-function check sweeps the core's pair currents against the drain swing
and the tail voltage (DC), drives the gates through the coupling ratio measured at
3.2 GHz, and holds the tail where the pair's mean current over the cycle equals the
DAC's. Geff(A) = Gnr[0] - Gnr[2] meets -1/Rp, with Rp the tank's resistance at
resonance with the tail off, at the band that locks.

| figure | row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| start-up margin, class-C at tail code 40 (-Geff(0) Rp) | startup_margin | reported | 2.25 | 1.92 | 3.13 |
| start-up margin, class-B at tail code 32 | reported | | 2.10 | 1.98 | 2.57 |
| class-B voltage-limited amplitude | classb_vlimit | reported | 1.30 V | 1.29 V | 1.32 V |

### Start-up on transistors (`blocks`)

Part 1 runs the bias block, regulator, coil and core from EN with the tank held still
at a coarse step, class-B at tail code 32, then CLASSB falls at 8 us; part 2 starts
from part 1's node voltages for the class-B start and the class switch.

| figure | row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| EN to the tail DAC's current within 1 % | reported | within BIAS (2 us) | 1.05 us | 1.36 | 0.81 |
| EN to the release of vgf's precharge, vgf's error there | reported | within 0.5 mV | 1.24 us, 0.18 mV | 1.77, 0.05 | 0.88, 0.30 |
| EN to 90 % of the class-B amplitude | reported | within BIAS and CLASSB (4 us) | 2.01 us | 2.01 | 2.00 |
| class switch to the class-C gate bias and amplitude within 5 % | reported | within CLASSC (2 us) | 0.21 us | 0.39 | 0.13 |
| analysis time of part 1 and part 2, elapsed (ngspice's total analysis time, not CPU) | reported | | 31 and 69 s | 29 and 87 | 30 and 98 |

The model's bias, gate-bias and amplitude time constants are fitted from these
figures at each corner, and the cold starts below run with them.

### Dividers and detectors (`blocks`)

| figure | row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| divider restart latency, ideal tank drive, worst phase | reported | within 0.4 ns | 0.166 ns | 0.301 | 0.099 |
| AHI settled before the logic's edge | reported | | 4.73 ns | 4.64 | 4.80 |
| detector trip at AT = 8 against 0.90 V, nominal devices | reported | | -0.42 % | +0.42 % | +0.50 % |
| half a tail-DAC step at tail code 40 | reported | | 1.25 % | 1.25 % | 1.25 % |

### Amplitude (`blocks`, `pdmm`)

| figure | row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| amplitude against 0.90 V at the logic's final tail code | amplitude | within 10 % | +1.11 % (0.910 V, code 42) | +0.17 % (0.902 V, code 42) | +0.44 % (0.904 V, code 40) |
| start-up ends in class-C | amplitude_class | class-C | yes | yes | yes |
| cold-start lock, class-C (model) | lock_time | at most 40 us | 26.48 us | 26.48 | 23.62 |
| cold-start lock, class-B forced (model) | lock_time_classb | reported | 22.73 us | 22.73 | 22.73 |
| detector offset at AT = 8, 30 mismatch samples at tt (`pdmm`) | detector_offset | 3 sigma within 10 % | mean -1.08 %, sigma 2.21 %, 3 sigma -7.70 to +5.54 % | | |

The final amplitude is simulated on transistors at the codes and tail code on which
the logic's cold start against the model ended.

### Noise, bandwidth and spur (`blocks`, model)

| figure | row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| DCO phase noise at 1 MHz, band that locks, class-C and class-B | reported | | -122.2 and -119.9 dBc/Hz | -121.6 and -118.6 | -122.0 and -119.5 |
| class-B's phase noise less class-C's at class-B's amplitude | classc_noise | at least 0 dB | +0.36 | +0.01 | -0.15 |
| oscillator FoM at 1 MHz, class-C | fom | at least 185 dBc/Hz (stretch) | 183.7 | 183.4 | 183.2 |
| at 1 MHz, class-C: pair, tail DAC, coil | reported | | -124.3, -140.3, -127.0 dBc/Hz | -123.4, -155.5, -126.7 | -124.2, -143.3, -126.4 |
| divider jitter, detector noise | reported | | 331 fs, 106 fs | 488, 143 | 307, 78 |
| low-gear bandwidth (model) | bandwidth | 1 to 3 MHz | 2.12 | 1.65 | 2.18 |
| jitter, 10 kHz to 50 MHz (model) | jitter, jitter_stretch | at most 2.5 ps (2.0 stretch) | 0.31 | 0.32 | 0.31 |
| jitter in the class-B fallback (model) | jitter_classb | reported | 0.32 ps | 0.33 | 0.32 |
| largest reference or limit-cycle spur (model) | ref_spur | at most -45 dBc (stretch) | -46.7 | -51.1 | -51.0 |

The noise part takes the DCO at the band and fine code that lock (CC 31, CF
22 at tt, CC 15, CF 22 at ss_hot, CC 52, CF 32 at ff_cold),
class-C at tail code 40 and class-B at its code 32. The white terms (the pair's white
noise, the coil, the tank's loads, the bias resistors) pass through the ISF fitted
from kicked transients; the tail DAC's noise and the pair's flicker pass through the
frequency's pushing by the tail current and by a gate offset, measured in quiet
windows after the kicks. The class comparison runs class-C again at the tail code
that gives class-B's amplitude. Moving the kicks by 1 ns moves L(1 MHz), the FoM and
the class comparison by up to about 2.3 dB at tt, through the ISF's rms (note on the
baseband terms from pushing). The detector's noise is referred to time at the slope
of its inputs' difference where that difference crosses zero.

### Transistor loop (`loop`)

Every block on transistors with the logic cosimulated, 17 REF cycles from the state
at the end of the stepped run, the last 12 judged. The logic takes FB from the
divider's own logic output, FBL, which carries the logic's load (one kit flip-flop's
clock pin and 33 fF); FB and FBB reach the detector alone.

| figure | row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| locked | lock_typical (tt), lock | locked | yes | yes | yes |
| longest PD run, PD sum over the last 12 cycles | lock | at most 4, within 4 | 3, +0 | 3, +0 | 4, +0 |
| detector trip, the static phase offset (FB - REF) | reported | | -3.99 ps | -4.93 ps | -6.61 ps |
| mean of FB - REF - trip | lock | within 1 ps | -0.76 ps | +0.15 ps | +0.10 ps |
| peak of FB - REF - trip, against the lock band | lock | within the band | 2.81 of 4.44 ps | 2.49 of 4.33 ps | 3.52 of 4.46 ps |
| step gear's phase move D, fine unit u, a REF cycle | reported | | 1.47, 1.01 ps | 1.44, 0.94 ps | 1.46, 1.04 ps |
| free-running error before the loop closes | reported | within 30 kHz (the bench stops past it) | -4.2 kHz | -9.6 kHz | -7.1 kHz |
| divider restart latency in the loop, REF edge to FB's first rise | reported | | 10.174 ns | 10.288 ns | 10.081 ns |
| supply power at lock with the logic's 2.0 mW | power | at most 26 mW at tt | 16.53 mW | 15.45 mW | 17.81 mW |
| model against transistors on the 20 ps step, slew and settling | step_slew, step_settle | within 20 % | not run in the bench | not run | not run |

The loop bench with the two runs ran at ss_hot on 012278a (`signoff sim`,
2026-12-24, beside the same bench at tt and ff_cold): the settling run locked (mean
+0.36 ps, peak 2.67 ps, settled 13 cycles after its start); the transistor run locked
before its step over cycles 6 to 17 (PD run 4, sum 0, mean +0.20 ps, peak 2.94 of
4.37 ps) and after the 20 ps step slewed 1.511 ps a cycle against the model's 1.475
(2.4 %) and settled in 11 cycles against the model's 11 (0 %), 35 cycles in all;
15.44 mW; 50.6 CPU minutes and 40.8 minutes. At tt in the same set of runs both
runs locked (transistor run: PD run 3, sum 0, mean -0.20 ps, peak 2.88 of 4.45 ps;
settling run: mean -0.24 ps, peak 2.59 ps, settled in 12 cycles), the step slewed
1.483 ps a cycle against the model's 1.498 (1.0 %) and settled in 13 cycles against
the model's 11 (15.4 %), 16.52 mW, 59.0 CPU minutes and 48.3 minutes. At ff_cold both
runs locked, the model was within 0.26 % (slew) and 0 % (settling) of the step, in
80.5 CPU minutes and 66.5 minutes; the clean-clone CI run of d7294fd stopped its loop
benches, whose settling decks failed under KLU (mended in 012278a), so the table
above still gives the 17-cycle lock runs of d474346.

`make loop` at tt, the 40-cycle transistor run with the 20 ps step at cycle 12, ran on
a clean clone of ffdc89e with an empty HOME on 2026-12-24: it built the cosimulation,
drew and extracted both banks and loaded their extracted netlists, took the presets
CC 25, CF 47 + 1050/4096 and tail code 40 (free-running error -5.94 kHz) and the trip
-4.23 ps, and locked over its last 12 cycles (PD run 4, sum 0, mean of FB - REF - trip
-0.03 ps, peak 3.30 of 4.45 ps, the FB count right). After the step it slewed 1.498
ps a cycle against the model's 1.401 (6.5 %) and settled in 13 cycles against the
model's 11 (15.4 %). The analog power was 14.53 mW. It took 50.9 CPU minutes and 118
minutes, beside the clean-clone CI run and three other benches at a load of 10 to 21
on 8 cores, and stopped for 20 minutes of that while the CI run's loop benches ran.
`doc/plots/lock_transient_tt.png` draws it.

### Logic (`logic`)

The cocotb bench runs 23 cases of `hawtc_ctrl` against the plant generated from the
tt `blocks` run above (`tests/cases/model_tt`, written by `tb/make_plant.py`), with
BIAS, CLASSB and CLASSC of 2 us each. It ends with 0 failures and one listed miss,
start_9mhz, whose +9 MHz start locks after 1282 cycles against the case's 1000 (row
logic; run of `tb/run_logic.py` on this commit). The cases cover cold start, restart
latency in the plant, the target swept across a band (also on fallback), a four-band
class shift, starts from 9 MHz and from two bands off, the gear shift, a 20 ps step
that keeps lock, a 2 MHz jump that raises loss of lock, FB jittered across REF, the
tank swept across a band, an unreachable amplitude target that ends in class-B with
the fallback bit and lock, a tank that stops while locked and restarts in class-B
with the fallback bit, every mode and override, the register fields and reset in
lock. The planted off-by-one in the cycle-slip count is a patch that the sign-off's
fault check applies to a copy.

### Logic flow (`flow`)

The logic (`rtl/`, top `hawtc_ctrl` with its default parameters) goes through
OpenROAD-flow-scripts as installed, on platform sky130hd with the cells
sky130_fd_sc_hd, by `python3 flow/run.py` (`make flow`). Synthesis reads the
SystemVerilog through slang. The core sits at 40 % utilisation with a 3 um margin,
and repair and timing use the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty
with a 0.05 ns hold margin. REF and FB are 10 ns clocks, asynchronous but for the FB
count's Gray crossing, which is bounded to one FB period. Timing carries a 5 % derate
early and late and 2 ns input and output delays, with PD and AHI timed from REF's
falling edge, where the detectors retime them. Each output carries 30 fF.

| figure | row | limit | value |
|---|---|---|---|
| worst setup slack, slow and fast corner | flow_setup | at least 0 | -12.25 ns and -1.91 ns, not met |
| worst hold slack, slow and fast corner | flow_hold | at least 0 | +0.47 ns and +0.10 ns |
| DRC, antenna, slew, capacitance and fanout violations | flow_violations | none | 0 |
| cells less fill and taps, cell area, die | reported | | 5,289, 45,873 um2, 305 x 305 um |
| logic power at the typical Liberty, inputs toggling in 10 % of REF cycles | reported (in row power) | | 7.65 mW |
| CPU time and wall time on 2 cores, beside other runs | reported | | 37.1 CPU min, 22.2 min |

Run of `python3 flow/run.py --write-power` of 2026-12-25 on 3ed0703. The routed layout is
`doc/plots/logic_layout.png`. The logic does not run at 100 MHz: PD, retimed on REF's
falling edge, has half a period into 16.5 ns of filter logic at the slow corner, and
the register paths into the band count read -9.34 ns at the slow corner and -2.24 ns
at the typical Liberty (note on the slow corner). The mend is a change of the logic's
pipeline, which moves the loop's latency and is not made. The clock tree and the
flip-flops draw most of the logic's power, which the loop bench reads from
`flow/logic_power.toml`. The filter keeps a 32-cycle block mean for the gear shift,
not a 384-bit delay line (note on the power at the final tail code).

### Planted faults

Each fault is a patch that `signoff run`'s fault check applies to a copy of the
project; its first lines say that it is a deliberate test bug.

| fault | slip | caught by | run |
|---|---|---|---|
| `lol_slip_count` | an off-by-one in the logic's cycle-slip count | row logic | `signoff run` in CI |
| `coarse_gate_track` | a coarse unit's switch gate drawn on the wrong track | LVS of `signoff/hawtc_dco_coarse.toml` | `signoff run` in CI |
| `prop_unit_doubled` | the proportional unit's pair A drawn 0.18 um long, 30 nm over pair B in place of 15 nm | row prop_unit at every corner (57.09, 57.42 and 56.70 kHz against at most 38.8) | `signoff sim` of `prop_step` on a patched copy, 2026-12-24 |
| `bbpd_inputs_swapped` | FB and FBB in the wrong order on the detector's ports | row bbpd_decisions at every corner (4 wrong of 4) | `signoff sim` of `bbpd_sign` on a patched copy, 2026-12-24 |

The proportional unit sets the loop's proportional gain, so `prop_unit_doubled` also
moves the model's rows: a `blocks` run at tt on a patched copy (2026-12-24) read the
unit at 57.95 kHz, the low-gear bandwidth at 4.263 MHz against at most 3 (row
bandwidth missed) and the jitter at 0.382 ps against 0.314. The window of row
prop_unit, 17.3 to 38.8 kHz, is the unit that keeps the model's low-gear bandwidth
within 1 to 3 MHz at every corner with KP = 1, from the fits of the `blocks` runs with
the banks extracted (note on the proportional unit's window).

### Power at tt (`blocks`, `loop`)

Blocks from `blocks` at tt on 3ed0703, the whole loop from L (the same figures in both runs).

| block | power |
|---|---|
| DCO core and tank regulator, tail code 40 | 7.24 mW |
| the same, added at the cold start's final tail code 42 | 0.36 mW |
| serializer buffer into 2 x 100 fF | 5.23 mW |
| dividers (divide-by-2 1.23 mW, divide-by-16 0.53 mW) | 1.76 mW |
| bias | 0.19 mW |
| peak detector | 0.09 mW |
| bang-bang detector | 0.02 mW |
| logic, the flow's estimate | 7.65 mW |
| whole loop at lock, analog on transistors, tail code 40 | 14.55 mW |
| row power, and at the final tail code 42 | 22.20 mW, 22.56 mW |

### Bench times

CPU minutes of each bench, the simulators included, as the bench prints them
(`cpu_total_min`), and its wall time beside other runs on the same 8 cores.

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| `blocks` (two threads) | 26.3 CPU min, 14.9 min | 25.3, 15.3 | 29.3, 16.9 |
| `loop` | 22.2 CPU min, 17.3 min | 24.8, 19.1 | 34.1, 28.3 |
| `loop`: band estimate, stepped run, latency run, lock run | 116, 272, 101, 551 s | 233, 325, 99, 487 s | 241, 515, 161, 782 s |

`blocks` is over the 20 CPU minutes a corner of its budget (listed in
`signoff/pending`).

## Not met

The figures that miss their limit, and the parts not yet built, are listed with their
reasons in `signoff/pending`. In short: the routed logic's setup slack at both flow
corners (-11.78 and -1.73 ns, a change of the logic's pipeline not made), the FoM at
every corner (a stretch row, 181.8 to 183.4 against 185 dBc/Hz, missed after three
recorded attempts), class-C's phase noise against class-B's at ff_cold (-1.80 dB; the
noise estimate spreads by about 2 dB with the kicks' timing), the coarse bank's LSB
at ff_cold (a 3.595 um MIM unit brought it inside at every corner but moved
classc_noise at tt from +0.24 to -0.91 dB, and was reverted; note on the MIM unit for
the LSB window), the logic case start_9mhz, the tail DAC's major carry, the crossings'
findings, and the CPU time of the benches and of the whole run. Power at tt at the
cold start's final tail code is met by 3.44 mW with the flow's estimate of the
logic.
