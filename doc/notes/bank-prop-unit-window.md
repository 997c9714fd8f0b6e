# Proportional bank: the unit's window, its own bench and the doubled unit

**Need.** The proportional unit sets the loop's proportional gain, and the low-gear
bandwidth and the jitter follow it. The unit was judged only through the `blocks`
bench's bandwidth row, about 30 CPU minutes a corner, too costly for a planted fault
that signoff reruns at every corner in every CI run. Row `prop_unit` judges the unit
itself on a bench of a few seconds.

**Window.** The model's low-gear bandwidth is sqrt(2/pi) KP u / (2 pi F0 sigma_t),
with u the unit in hertz and sigma_t the detector's rms input. sigma_t barely moves
with the unit (the DCO's share of it is 0.05 to 0.06 ps), so the bandwidth grows in
proportion to the unit. With the fits of the `blocks` runs of 2026-12-24 with both
banks extracted (the runs whose bandwidth the datasheet gives) and KP = 1, the
model's bandwidth reaches 1 and 3 MHz at these fractions of each corner's unit:

| corner | unit, `blocks` | bandwidth | 1 MHz at | 3 MHz at | `prop_step` | 1 to 3 MHz on `prop_step` |
|---|---|---|---|---|---|---|
| tt | 28.90 kHz | 2.122 MHz | 0.474 | 1.412 | 28.614 kHz | 13.55 to 40.41 kHz |
| ss_hot | 27.64 | 1.672 | 0.600 | 1.791 | 28.722 | 17.23 to 51.45 |
| ff_cold | 28.93 | 2.192 | 0.460 | 1.367 | 28.436 | 13.07 to 38.87 |

A unit that scales by a factor scales the bench's figure by the same factor, so the
window on the bench's figure is the part common to the three corners, 17.23 to 38.87
kHz, set by ss_hot's lowest bandwidth and ff_cold's highest. The row takes 17.3 to
38.8 kHz. The design sits at 28.4 to 28.7 kHz, so its unit may grow 1.35 times or
shrink 1.64 times before the row misses. The window holds while the other terms of
sigma_t stay as fitted in those runs. It moves with them, so a change of the
divider's jitter or the detector's noise calls for the window to be derived again.

**Bench.** `prop_step` takes the bank's differential admittance at 3.2 GHz with
every CP bit at 0 and then at VDD, both tank nodes at the centre tap's 1.3 V, and
gives the mean unit in fF and as a frequency step at 3.2 GHz in a 1.5 nH tank
(1.649 pF). A transient on the fine bank's test tank (1.5 nH, a cubic negative
conductance, 0.9 V of differential amplitude, 64 cycles at codes 0 and 32 with a
6.25 ps step) gave nearly the same unit at a much higher cost (`signoff sim` of
2026-12-24 on the circuits of ffdc89e, load about 15 on 8 cores):

| corner | small signal | transient | difference | CPU, small signal | CPU, transient |
|---|---|---|---|---|---|
| tt | 0.029493 fF | 0.029691 fF | -0.67 % | 2.2 s | 29.0 s |
| ss_hot | 0.029604 | 0.029634 | -0.10 % | 2.1 s | not recorded |
| ff_cold | 0.029309 | 0.029593 | -0.96 % | 2.2 s | not recorded |

`bank_cv_prop` (the bank between two 3.2 GHz sources of 0.9 V differential) gave
0.02967 fF at tt. The row takes the small-signal figure.

**The planted fault.** `prop_unit_doubled` draws pair A 0.18 um long, 30 nm over
pair B in place of 15 nm. The unit follows the length difference, and `prop_step`
reads 57.094, 57.421 and 56.703 kHz at tt, ss_hot and ff_cold, 1.995, 1.999 and
1.994 times the design's. Scaling each corner's fit by that factor, the model gives:

| corner | bandwidth, design | bandwidth, fault | jitter, design | jitter, fault |
|---|---|---|---|---|
| tt | 2.122 MHz | 4.242 MHz | 0.314 ps | 0.381 ps |
| ss_hot | 1.672 | 3.349 | 0.325 | 0.391 |
| ff_cold | 2.192 | 4.382 | 0.316 | 0.381 |

In the model the fault takes row bandwidth out of 1 to 3 MHz at every corner. Row
`prop_unit` misses by 18 kHz or more at every corner (`signoff sim` of the patched
copy), and signoff's faults check, run with `--only spec,faults` on a scratch
configuration of kind models with the two circuit faults (2026-12-24), caught it. One `blocks` run at tt
with the patch applied to a copy of bfba4ef (`signoff sim` of 2026-12-24, 30.3 CPU
minutes at a load of 15 to 20 on 8 cores) confirms it on transistors:

| figure | design, `blocks` at tt | fault, `blocks` at tt |
|---|---|---|
| prop_unit_khz | 28.90 | 57.95 |
| bw_low_mhz (row bandwidth) | 2.122, met | 4.263, missed |
| jitter_ps | 0.314 | 0.382 |
| sigma_t_ps | 0.5405 | 0.5394 |

Every other row of that run held as in the design's run, fom staying unmet as there.

Doubling the width of both pairs (1.16 um) in place of the length gave only
1.75 times the unit at tt (0.051569 fF small signal), since 1.16 um lies in another
model bin.
