# Noise: the tail's and the pair's flicker terms from pushing

**Failure.** The DCO noise part took the tail DAC's noise and each pair device's
flicker through the mean of the ISF, the part in phase with the waveform, which the
kick fit resolves only to its own error. Moving the kicks by 1 ns moved L(1 MHz) by
up to 8 dB and the class comparison by 5 dB (note on the baseband terms).

**Cause.** A symmetric tank keeps the ISF's mean near zero, and a fit of 20 to 24
kicks gives it to a few hundredths. Both baseband terms rest on that mean alone.

**Fix.** Each class run goes on after its kicks with four quiet windows, a REF
period apart, so that the REF pattern adds one mean to all of them: the run's codes,
the tail code 4 up, the tail code back with 40 mV in series with the TP side's gate,
and the run's codes again. Each window measures over 6 ns after 4 ns of settling.
The bench runs its own copy of the core's netlist, with the gate offset as a PWL
source and a zero-volt source between the pair's sources and the tail node, which
gives the tail current in the same windows. The slopes are taken against the line
through the first and last windows, which takes out a linear drift.

- Tail: L = K_tail^2 S_i(df) / (2 df^2), S_i from the tail-noise deck, white and
  flicker alike.
- Pair flicker: each side's drain flicker referred to its gate, sum S over sum gm^2
  over the cycle's 32 bias points, and L = K_gate^2 S_v(df) / (2 df^2) for each side,
  with the TP side's K_gate taken for both.
- The pair's white noise, the coil, the tank's loads and the bias resistors stay on
  the ISF's rms.

The ISF fit and the bias points use the cycles before the first step, as before.

| corner | run | K_tail, kHz/mA | K_gate, kHz/V | L(1 MHz), dBc/Hz | pair | tail DAC | coil | tank loads | pair flicker alone |
|---|---|---|---|---|---|---|---|---|---|
| tt | C, 40 | 714 | 6510 | -122.53 | -124.6 | -140.1 | -127.3 | -138.6 | -144.4 |
| tt | B, 32 | 600 | 8360 | -119.66 | -121.7 | -140.3 | -124.4 | -135.8 | -142.6 |
| tt | C, 32 | 693 | 10730 | -119.44 | -121.5 | -141.8 | -124.1 | -135.4 | -139.6 |
| ff_cold | C, 40 | 394 | 2630 | -122.02 | -124.2 | -143.3 | -126.4 | -138.6 | -151.5 |
| ff_cold | B, 32 | 504 | 6530 | -119.52 | -121.7 | -141.1 | -124.0 | -136.2 | -144.5 |
| ff_cold | C, 32 | 614 | 5620 | -119.28 | -121.6 | -141.0 | -123.5 | -135.7 | -144.3 |
| ss_hot | C, 40 | 167 | 12830 | -121.71 | -123.5 | -153.6 | -126.8 | -138.1 | -138.8 |
| ss_hot | B, 32 | -101 | 12560 | -118.99 | -120.8 | -155.7 | -124.1 | -135.4 | -139.2 |
| ss_hot | C, 32 | -298 | 12420 | -119.46 | -121.3 | -149.8 | -124.4 | -135.8 | -138.9 |

| corner | class-C FoM, dBc/Hz | class-B FoM | class comparison, dB | DCO noise CPU, s |
|---|---|---|---|---|
| tt | 183.98 | 181.90 | +0.05 | 308 |
| ff_cold | 183.16 | 181.47 | -0.15 | 362 |
| ss_hot | 183.47 | 181.43 | +0.84 | 295 |

noise.measure_dco at CC 31, CF 27 (tt), CC 52, CF 32 (ff_cold) and CC 15, CF 28
(ss_hot) on ca5db81. The gate-referred flicker of both sides together is 1.7e-16
(tt) and 2.0e-16 V^2/Hz (ff_cold) at 1 MHz in class-C. The CPU time is the process's
and its ngspice runs', each part run alone. The same call on b8e08bd took 161 s at tt
and 163 s at ff_cold (wall time, one ngspice at a time).

With the kicks from 6 ns (tt, same commit), K_tail and K_gate move by at most 7 %,
and the baseband terms by at most 0.6 dB. L(1 MHz) moves from -122.53 to -120.19
dBc/Hz, the FoM from 183.98 to 181.63 and the class comparison from +0.05 to -0.22
dB. That move now comes from the ISF's rms, 0.732 against 0.944, through the white
terms.

**Now.** The baseband terms sit 17 to 34 dB under L(1 MHz) at all three corners and
no longer follow the kicks. The pair's white noise and the coil set L. The ISF's rms
still moves by about 2.3 dB with the kicks, and that sets the spread left in L and
the FoM. The gate's bias node recovers from the offset's charge through its 16 ns
RC, so 4 ns of settling may read K_gate a few percent low; that was not measured.
The tail step of 4 codes gives a negative slope at ss_hot in class-B and the matched
run, where the frequency falls with the tail current. The part's CPU grew by the 36
ns of quiet windows in each of the three runs.
