# HAWTC datasheet

HAWTC multiplies a 100 MHz reference by 32 to 3.2 GHz for the 6.4 Gb/s half-rate
serializer of a SKY130 link chip. A bang-bang phase detector drives a digital loop
filter with two gears and a sigma-delta fine path, which tunes an NMOS class-C LC
oscillator through coarse, fine and proportional capacitor banks. The oscillator
starts in class-B, its amplitude is held by a peak detector and a tail-current DAC,
and it falls back to class-B when class-C can't reach the amplitude target.

Every figure below names the run that made it. Circuit figures come from the
schematics (the banks are not drawn yet), with junction areas and estimated wire
loads. Bandwidth, lock time, jitter and spur come from the model fitted to the
block simulations of the same run at the same corner. Jitter, phase noise and FoM
are estimates from simulated sensitivities and device noise, since ngspice has no
periodic noise analysis and its devices are silent in a transient.

## Operating conditions

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss_hot | slow | 1.71 V | 125 C | high |
| ff_cold | fast | 1.89 V | -40 C | low |

## Loop

The logic runs on REF. The detector's sign reaches the filter one REF cycle after
its edge, and the codes move the oscillator right after, so the loop latency is one
cycle. The filter has a high gear for acquisition and a low gear for lock, with a
proportional path of one CP unit (about 20 kHz) and an integral path through a
first-order sigma-delta on the fine bank. A step gear (16 CP units) is used by the
transistor loop bench to show lock and the 20 ps step within a short run.

The transistor loop bench (`loop`) runs every block on transistors with the logic
cosimulated. It takes the coarse band from a band model in the DCO deck, then the
fine step, the step gear's span and the fine code from one code-stepped transient in
its own deck after 30 ns of settling, and trims the fine code's fraction in an
open-loop run. It places REF at the detector's trip and judges the last 12 of 17 REF
cycles: no PD run over 4, the PD sum
within 4, the mean of FB - REF - trip within 1 ps and its peak within the lock band
2D + u + 0.5 ps, where D is the step gear's phase move a cycle and u the fine unit's.
The trip is the loop's static phase offset.

## Start-up

After reset the sequencer enables the bias and starts the oscillator in class-B,
searches the coarse band by counting FB against REF (seven decisions, the last at
half a band, pick the nearest band), switches to class-C, runs the amplitude control until the peak
detector's AHI settles and acquires in the high gear. A band check follows every entry
into ACQUIRE. When class-C can't reach the amplitude target, the sequencer falls back to
class-B, sets the fallback bit and locks there. The register map and the sequence are
in the block interfaces document.

## Results

All figures below come from one clean-clone CI run of 2026-12-23 (`.ci/run` on commit
e9e7654, `signoff run signoff/hawtc.toml`), on schematics. Rows marked (model) come
from the model fitted in the same `blocks` run at that corner, and noise figures are
estimates from device noise. Rows not met stand in `signoff/pending` with their reason.

### Oscillator and banks (`blocks`)

| row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| lowest frequency, all units on | at most 3.12 GHz | 2.901 | 2.724 | 3.099 |
| highest frequency, all units off | at least 3.28 GHz | 3.596 | 3.416 | 3.795 |
| least overlap of adjacent bands | at least 30 % | 49.2 | 39.0 | 57.3 |
| fine step over the bands serving 3.12 to 3.28 GHz | 200 to 400 kHz | 300.1 to 351.0 | 296.2 to 348.8 | 301.6 to 355.0 |
| proportional unit at tail code 40 | about 20 kHz | 24.4 | 19.5 | 31.6 |
| class-B minus class-C frequency | reported | -0.50 MHz | -0.21 MHz | -0.97 MHz |
| device stress, thin-oxide devices of the DCO | at most 1.95 V | 1.826 | 1.739 | 1.916 |
| class-C amplitude at tail code 40, centre codes | reported | 0.905 V | 0.793 V | 1.045 V |
| class-C over class-B amplitude per mA, band that locks | above 1 | 1.006 | 1.012 | 1.015 |
| conduction angle, class-C and class-B | reported | 164 and 169 degrees | 174 and 179 | 150 and 159 |
| tail voltage, class-C and class-B | reported | 0.363 and 0.577 V | 0.394 and 0.492 | 0.370 and 0.685 |
| lowest class-C tail code reaching 1.0 V, stress there | reported | 44, 1.863 V | 43, 1.777 V | 43, 1.933 V |
| serializer clock duty error | at most 5 % | 0.79 | 0.74 | 1.07 |

The describing-function check sweeps the core's pair currents against the drain swing
and the tail voltage (DC), drives the gates through the coupling ratio measured at
3.2 GHz, and holds the tail where the pair's mean current over the cycle equals the
DAC's. Geff(A) = Gnr[0] - Gnr[2] meets -1/Rp, with Rp the tank's resistance at
resonance with the tail off, at the band that locks. Its amplitudes agree with the
transient's at the same codes within 3.2 % (blocks bench, CI run above).

| row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| start-up margin, class-C at tail code 40 (-Geff(0) Rp) | reported | 2.47 | 2.28 | 3.24 |
| start-up margin, class-B at tail code 32 | reported | 2.16 | 2.03 | 2.67 |
| class-B voltage-limited point, amplitude and tail code | reported | 1.35 V, 63 | 1.33 V, 63 | 1.32 V, 59 |
| tank Rp at resonance, gate coupling ratio | reported | 278 ohm, 0.91 | 280 ohm, 0.92 | 279 ohm, 0.91 |
| class-C amplitude at tail code 40, describing function and transient | reported | 0.929 and 0.909 V | 0.942 and 0.940 V | 0.964 and 0.934 V |
| class-B amplitude at tail code 32, describing function and transient | reported | 0.750 and 0.749 V | 0.748 and 0.760 V | 0.791 and 0.777 V |

### Dividers and detectors (`blocks`)

| row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| divider restart latency, ideal tank drive | within 0.4 ns | -0.052 ns | +0.056 ns | -0.142 ns |
| AHI settled before the logic's edge | reported | 4.75 ns | 4.68 ns | 4.81 ns |
| detector trip at AT = 8 against 0.90 V, nominal devices | reported | -0.43 % | +0.39 % | +0.50 % |
| supply's share of the target's move | reported | 0.00 % | -4.34 % | +4.55 % |
| half a tail-DAC step at tail code 40 | reported | 1.25 % | 1.25 % | 1.25 % |

The supply's share is cancelled by the bias current's drift through the target's
bias tap, so the trip stays within 0.5 % of its target at every corner.

### Amplitude and start-up (`blocks`, `pdmm`)

| row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| amplitude against 0.90 V at the logic's final tail code | within 10 % | +0.66 % (0.906 V, code 40) | -0.21 % (0.898 V, code 39) | +1.15 % (0.910 V, code 39) |
| start-up ends in class-C | class-C | yes | yes | yes |
| cold-start lock, class-C (model) | at most 40 us | 25.18 us | 25.03 us | 22.47 us |
| cold-start lock, class-B forced (model) | reported | 21.73 us | 21.73 us | 19.17 us |
| detector offset at AT = 8, 30 mismatch samples at tt (`pdmm`) | mean and 3 sigma within 10 % | mean -1.02 %, sigma 2.26 %, 3 sigma -7.80 to +5.76 % | | |
| amplitude error plus the detector's 3-sigma offset (goal) | at most 10 % | 8.95 % (1.15 % at ff_cold and 7.80 %) | | |

The final amplitude is simulated on transistors at the codes and tail code on which
the logic's cold start against the model ended.

### Noise, bandwidth and spur (`blocks`, model)

| row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| DCO phase noise at 1 MHz, band that locks, class-C | reported | -108.3 dBc/Hz | -115.2 | -106.3 |
| oscillator FoM at 1 MHz | at least 185 dBc/Hz (stretch) | 169.6 | 176.6 | 167.4 |
| divider jitter, detector noise | reported | 337 fs, 184 fs | 494, 199 | 305, 114 |
| low-gear bandwidth | 1 to 3 MHz | 1.70 | 1.15 | 2.33 |
| jitter, 10 kHz to 50 MHz | at most 2.5 ps (2.0 stretch) | 0.41 | 0.34 | 0.43 |
| jitter in the class-B fallback | reported | 0.33 ps | 0.33 | 0.36 |
| largest reference or limit-cycle spur | at most -45 dBc (stretch) | -49.5 | -49.5 | -48.1 |

The noise part takes the DCO at the band and fine code that lock (CC 31, CF 25 at
tt, CC 15, CF 28 at ss_hot, CC 52, CF 33 at ff_cold). The tail DAC's gates are driven
from a filtered node, so the reference's noise, mirrored about 270 times, no longer
sets the phase noise. At tt the tail DAC gives -109.1 dBc/Hz at 1 MHz, the pair
-116.3, the coil -126.7, the tank's loads -138.0 and the gate bias resistors -146.3.
The tail DAC term is estimated as white plus flicker from its density at 1 MHz,
while the filter makes it fall above 40 kHz, so the estimate reads high above 1 MHz,
where the loop passes the DCO's noise. The FoM still misses the 185 dBc/Hz stretch
row. `doc/plots/phase_noise_ff_cold.png` shows the phase noise by source at ff_cold
from the blocks bench of the CI run above (drawn from its run folder by the model's
plot function).

### Transistor loop (`loop`)

Every block on transistors with the logic cosimulated, 17 REF cycles from the state
at the end of the stepped run, the last 12 judged (CI run above).

| row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| locked | locked | yes | yes | yes |
| longest PD run, PD sum over the last 12 cycles | at most 4, within 4 | 3, 0 | 3, 0 | 3, +2 |
| detector trip, the static phase offset (FB - REF) | reported | -2.68 ps | -0.83 ps | -4.92 ps |
| mean of FB - REF - trip | within 1 ps | +0.01 ps | -0.48 ps | +0.15 ps |
| peak of FB - REF - trip, against the lock band | within the band | 2.53 of 4.01 ps | 2.71 of 3.79 ps | 3.11 of 4.21 ps |
| step gear's phase move D, fine unit u, a REF cycle | reported | 1.24, 1.02 ps | 1.16, 0.98 ps | 1.33, 1.05 ps |
| free-running error before the loop closes | within 30 kHz | -7.9 kHz | -7.9 kHz | -8.5 kHz |
| divider restart latency in the loop, REF edge to FB's first rise | reported | 10.117 ns | 10.205 ns | 10.039 ns |
| supply power at lock with the logic's 2.0 mW | at most 26 mW at tt | 16.33 mW | 15.51 mW | 17.53 mW |
| model against transistors on the 20 ps step, slew and settling | within 20 % | 2.8 %, 7.1 % (`make loop`) | not run | not run |

The 20 ps step runs in the 40-cycle loop of `make loop` at tt, outside CI. A run of
2026-12-22 on commit ec039d3 (before the presets at the loop's own step and the tail
DAC's filter) slewed 1.204 ps a cycle after the step against the model's 1.237 and
settled in 14 cycles against the model's 13, locked before the step and after it.
The bench took 77 minutes, so it is not run at ss_hot and ff_cold.

### Logic (`logic`)

The cocotb bench runs 22 cases of `hawtc_ctrl` against the model fitted at tt and
ends with 0 failures (CI run above, 105 s). The cases cover cold start, restart
latency in the plant, the target swept across a band (also on fallback), a four-band
class shift, starts from 9 MHz and from two bands off, the gear shift, a 20 ps step
that keeps lock, a 2 MHz jump that raises loss of lock, FB jittered across REF, the
tank swept across a band, an unreachable amplitude target that ends in class-B with
the fallback bit and lock, every mode and override, the register fields and reset in
lock. The planted off-by-one in the cycle-slip count fails 8 of them (a run of
2026-12-22 on a patched copy), and the sign-off's fault check catches it in the CI run.

### Power at tt (`blocks`, `loop`)

| block | power |
|---|---|
| DCO core, tank regulator and bias terminations | 7.61 mW |
| serializer buffer into 2 x 100 fF | 4.85 mW |
| dividers (divide-by-2 1.23 mW, divide-by-16 0.41 mW) | 1.64 mW |
| bias | 0.19 mW |
| peak detector | 0.06 mW |
| bang-bang detector | 0.01 mW |
| logic (budget until the flow is run) | 2.0 mW |

### Bench times

In the CI run above the whole run took 36.5 minutes on 8 cores and 160 CPU minutes.
The run before it, on 7e711ff without the describing function, took 40.0 minutes and
184 CPU minutes, with `blocks` at 19.3, 18.9 and 20.8 minutes and `loop` at 29.4,
25.3 and 34.8 minutes. The last run, on 6fb4234 (the same benches less some unread
state), gave every figure again and took 46.1 minutes and 225 CPU minutes, with
`blocks` at 22.4, 21.4 and 23.3 minutes and `loop` at 33.2, 28.0 and 40.3 minutes:
the times move by a third from run to run with the machine's load.

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| `blocks` (two threads) | 15.2 min | 14.7 min | 16.0 min |
| `loop` | 25.3 min | 20.1 min | 32.3 min |
| `loop`: band estimate, stepped run, latency run, lock run | 246, 466, 124, 684 s | 225, 381, 104, 493 s | 271, 563, 168, 938 s |

## Not met

The figures that miss their limit, and the parts of the specification not built yet,
are listed with their reasons in `signoff/pending`. In short: the FoM at every corner
(a stretch row), the model-against-transistor step at ss_hot and ff_cold and inside
the loop bench, the logic's flow, the drawn banks and the circuit faults. The CI run above ended SIGNOFF OPEN.
