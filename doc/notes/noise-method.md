# Noise inputs of the model: method and coverage

The noise bench (`benches/hawtcbench/noise.py`) gives the model its DCO phase
noise, the jitter of the dividers and the detector, and the phase pattern that
REF leaves on the tank, all at the corner of the run. Every figure is an estimate
from simulated sensitivities and device noise. ngspice has no periodic noise
analysis and its devices are silent in a transient, so nothing here is a noise
simulation of the running circuit.

## DCO impulse sensitivity

`dco_isf.sp` is the DCO deck with the real divide-by-2, clock buffer and peak
detector on the tank and REF from its driver. The codes sit at the centre (CC 31,
CF 32, CP 16) with tail code 40 in class-C, or 32 in class-B, in a transient of
its own. Class-C runs a third time at the tail code that gives class-B's
amplitude, for the comparison of the classes (note on the class comparison). A
start-up kick near the final amplitude replaces the slow start from noise. From 5
ns on, a bench current source puts 24 charge kicks of 60 fC (20 in class-B and in
the third run) into TP and out of TN, three cycles apart, each at its own phase of
the cycle. That is about 4 % of q_max. The kicks alternate in sign, so that their
train does not step the phase like a frequency offset.

The rising zero crossings of TP - TN are fitted as a whole. The fit has a slow
polynomial drift, an alternation between even and odd cycles (the divide-by-2's
load) and, at each kick, an immediate step plus a slow part that settles with one
time constant. The slow part is amplitude turned into phase, and
its size is a smooth function of the kick's phase. Each REF edge gets a step and
a slow part of its own, and the frequency may differ while REF is high. The time
constant is searched. A kick's phase shift is its step plus its whole slow part,
and the ISF sample is that phase advance times q_max over the kick's charge. The
samples are fitted with five harmonics, which give Gamma_rms and Gamma_dc.
q_max is the tank's differential capacitance times the differential peak
amplitude. The capacitance comes from the small-signal admittance of the whole
tank with the tail off (`dco_tank_noise.sp`), at 3.2 GHz.

After the kicks, the run goes on with four quiet windows a REF period apart: the
run's codes, the tail code 4 up, the tail code back with 40 mV in series with the TP
side's gate, and the run's codes again, each measured over 6 ns after 4 ns. The
offset is a PWL source in the bench's own copy of the core, which also senses the
pair's current at the tail. The frequency's change against the line through the
first and last windows gives the tail pushing K_tail (per ampere of the pair's
current) and the gate pushing K_gate (per volt). The ISF fit and the bias points use
the cycles before the first step.

The kicks are differential. A source between one tank node and an AC ground
(the pair's drain noise, with the tail held by its capacitor) puts half its
current into the differential mode, so its effective ISF is half of Gamma.

## Noise sources

- Pair. Each pair device is copied at 32 points of the last whole cycle, its
  terminals held at the transient's voltages (`device_noise.sp`). Its white and
  flicker drain noise at 1 MHz and its gm come from `.noise` and `.op` there. The
  white noise goes through the ISF, with Gamma_eff being Gamma/2 times the noise
  modulation over the cycle. The flicker is referred to each side's gate, sum S over
  sum gm^2 over the cycle, and goes through the gate pushing.
- Tail. `dco_tail_noise.sp` takes the sum of the pair's currents with the tank
  nodes held at 1.3 V, the tail DAC, its mirror and the bias block at their
  operating point. Its white and flicker noise go through the tail pushing. Its
  white part is read at 1 MHz. It falls above about 10 MHz, so L is pessimistic
  there.
- Coil, gate bias resistors and the other tank loads (banks, divider, buffer,
  peak detector, regulator) come from `dco_tank_noise.sp` with the tail off. Each
  is the device's Norton noise current across TP - TN at 3.2 GHz, taken as white
  and stationary. The gate bias resistors are counted through their coupling
  capacitors only, not through the pair's transconductance.

The white terms (the pair's white noise, the coil, the tank's loads and the bias
resistors) give `white_c` = mean(Gamma_eff^2 S_white) / (8 pi^2 q_max^2), Hajimiri
and Lee's L = Gamma_rms^2 i_n^2 / (2 q_max^2 dw^2) for one-sided PSDs. The baseband
terms (the tail's noise and the pair's flicker) give L = K^2 S(df) / (2 df^2), so
`white_c` = K^2 S_white / 2 and `flicker_c` = K^2 S_flicker(1 MHz) x 1 MHz / 2. They
reach the tank through the ISF's mean, which the kick fit resolves only to its own
error, so the bench does not take them through the ISF. Then L(df) = 10
log10(white_c / df^2 + flicker_c / df^3). The FoM uses L(1 MHz) and the DCO supply's
power (core and tank regulator), measured over the cycles after the kicks.

## Dividers and detector

`div_noise.sp` runs both dividers from an ideal 3.2 GHz, 0.9 V tank signal. For
the first FB rise after the release, each switching node on its path gets a
noise-charge estimate, from the CML latch output through the CMOS converter,
D2 or D2B, the output flop and the path select to FB. Each device on the node is
held at its voltages at the node's crossing. Their white noise is integrated over
the time the node has been moving, from 10 % of its swing, against the current
that drives the edge, so sigma^2 = S t_int / (2 I^2). The path follows the
divider's own F flag. The stages add in power, and `div_jitter_s` is the total.

`bbpd_noise.sp` puts FB's crossing on REF's crossing at the detector's pin. The
StrongARM pair is held at its mid-integration voltages, and its input noise is
sqrt(S / (2 t_int)) / gm. Here t_int runs from REF's crossing until a latch
output leaves its precharge. This noise is turned into time at the slope of
fbd - fbbd at its own zero crossing, where the pair decides with FB at the trip. The two input inverters' edge noise adds at half
weight each, since the inputs cross at the mean of their two edges.

## Reference spur

The REF terms of the class-C fit give the tank's phase pattern over a REF period,
with the codes held. It covers the peak detector's comparator, clocked by REF
through its driver (the step at each REF edge and the frequency offset while REF
is high). It does not cover code updates, the divider's restart or anything on
FB. `ref_spur_phase_s`, which the model reads, is the peak of the pattern's
fundamental in seconds of crossing time. `ref_pattern_pp_fs` is its peak-to-peak,
`ref_spur_dev_hz` the peak deviation of the FM that gives the fundamental, and
`ref_pattern_spur_dbc` the fundamental's sideband before the loop. The blocks
bench's `ref_spur_dbc` is the model's, the larger of this pattern through the
loop and the loop's own limit-cycle tone.

## Coverage

The DCO is taken at the centre codes, which run at 3.2 GHz at tt and ss_hot and
at 3.40 GHz at ff_cold, not in the band that locks there. At ff_cold the fit's
time constant reaches its 5 ns bound and its residual is 18 fs against 6 fs at
tt. A scratch class-C run with the kicks from 15 ns in place of 5 ns gave the
same ISF, with a mean of 0.20. The tail's white part is read at 1 MHz and is
taken as flat above, where it falls, so the estimate is pessimistic far out.
