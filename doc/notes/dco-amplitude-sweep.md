# DCO amplitude sweep in both classes

## Sweep

`dco.amp_sweep()` runs the DCO deck (`dco_tune.sp`, with the divide-by-2, the clock
buffer, the peak detector and the bias block on the tank) at the centre code set
(CC 31, CF 32, CP 16) and steps the tail code and CLASSB inside one transient. It
runs class-C at tail codes 40, 56 and 32, then class-B at 24, 32 and 40, and reads
each point over 3 ns of whole cycles. The time step is at most 6.25 ps, 50 steps a
cycle at 3.2 GHz, with KLU, and ngspice keeps only the probed vectors. It writes
`dco/amp_sweep.csv` for the model. The tail current is the mean drain current of the
pair, and the conduction angle is the share of the cycle in which a pair device
carries more than 5 % of its peak current, averaged over the two devices. The stress
is the largest voltage across a thin-oxide device in the measuring window, as in
`dco.measure`. The lowest class-C code that reaches the AT = 10 amplitude (1.0 V) is
interpolated between the swept codes and rounded up, and its stress is interpolated
at that code.

## Settling

Runs of the same deck at tt with long segments gave these settling times.

| after | what settles | time |
|---|---|---|
| the start, from the operating point | amplitude per mA within 0.5 % | 15 ns |
| a tail step of 8 codes | amplitude per mA, after a 3 % overshoot at 6 ns (VCT dips 25 mV) | 15 to 17 ns |
| a tail step of 8 codes | amplitude, while the DAC's gate line rings with a period near 35 ns | 40 to 50 ns |
| CLASSB 0 to 1 | class-B's gate bias, 12 k against the coupling capacitor | time constant 22 ns |
| CLASSB 1 to 0 | class-C's gate bias, through the replica's 20 k | hundreds of ns |

Class-C therefore runs first. Class-B's lower codes run while its gates settle, and
its default code is read last, 68 to 71 ns after the class switch.

**Failure.** The sweep takes 122 ns of transient, which ran in 435 s at tt, 417 s at
ss_hot and 458 s at ff_cold on one thread, with a load average of 10 to 12 on the 8
cores. The target was about 5 minutes, or about 85 ns at 3.5 s a ns. A first schedule of 100 ns
(354 s at tt) read class-B's default code 50 ns after the class switch. It read
class-B at 0.2275 V/mA against 0.2254 V/mA settled, and the ratio of the classes at
1.000 against 1.013 settled.

**Cause.** Class-B's gates reach VCT with a 22 ns time constant, and class-B's
amplitude per mA reads high by about 0.04 % for each mV that they are still below
VCT (tt). The two classes differ by about 1 %.

**Fix.** None within 5 minutes on this core. The sweep keeps 71 ns for class-B and
prints how far class-B's gates are still below VCT at its default code
(`gate_below_vct_classb_mv`). Since that error leaves class-B high, the ratio reads
low. The sweep's amplitudes carry the tail DAC's unsettled current, because 12 to
16 ns of settling is too short for the DAC's gate line. Each row's amplitude and
tail current come from the same window and agree with each other. The table gives
the errors against a run of the same points with 45 to 90 ns of settling (348 ns,
1093 s, tt).

| point | amplitude | tail current | amplitude per mA |
|---|---|---|---|
| class-C, tail code 40 | -3.7 % | -3.7 % | -0.1 % |
| class-C, tail code 56 | -3.4 % | -6.5 % | +3.3 % |
| class-C, tail code 32 | +8.1 % | +7.7 % | +0.4 % |
| class-B, tail code 24 | 0.0 % | -0.2 % | +0.2 % |
| class-B, tail code 32 | -3.9 % | -4.1 % | +0.1 % |
| class-B, tail code 40 | -4.4 % | -4.8 % | +0.4 % |

With the settled points, the lowest class-C code for 1.0 V is 44 instead of 46, and
the stress there is 1.853 V instead of 1.860 V. The ratio of the classes is 1.013
instead of 1.008.

## Results

Runs of `dco.amp_sweep` on 2026-12-22, called directly at each corner rather than
through the blocks bench.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| class-C amplitude at tail code 40 | 0.871 V | 0.789 V | 1.014 V |
| class-B amplitude at tail code 40 | 0.893 V | 0.779 V | 1.036 V |
| class-C amplitude per mA of tail current | 0.2281 V/mA | 0.1957 V/mA | 0.2616 V/mA |
| class-B amplitude per mA of tail current | 0.2263 V/mA | 0.1944 V/mA | 0.2544 V/mA |
| ratio of class-C to class-B | 1.008 | 1.006 | 1.028 |
| class-B's gates below VCT | 10.5 mV | 14.1 mV | 4.9 mV |
| tail voltage, class-C and class-B | 0.359 V, 0.573 V | 0.363 V, 0.468 V | 0.389 V, 0.697 V |
| conduction angle, class-C and class-B | 166 deg, 170 deg | 185 deg, 188 deg | 145 deg, 157 deg |
| lowest class-C tail code for 1.0 V | 46 | 50 | 39 |
| device stress at that code | 1.860 V | 1.775 V | 1.915 V |
| run time | 435 s | 417 s | 458 s |

## Class-C advantage (design review R16)

On this core, class-C gives more amplitude per mA of tail current than class-B at
tail code 40 at all three corners, so the review's test is met. The margin is small.
It is 1.3 % at tt in the settled run, and under 1 % as the sweep reads it at tt and
ss_hot. Both classes conduct about half the cycle at tt and ss_hot. Only at ff_cold
does class-C narrow to 145 degrees. At tail code 32 the settled run gives 0.2236 V/mA
in class-C and 0.2228 V/mA in class-B at tt, a ratio of 1.004.

The pair is the one in the note on the narrow pair, 16 x 6 / 0.15 um a side with the
class-C gate bias at 1.02 V. That attempt read class-B ahead at tail code 24, but it
read class-B before its tail had settled, as the note on the sweep's settling
describes. The 64 x 6 um pair of the note on the wide pair is not on this core.

## With the filtered gate line

The tail DAC's gates are now driven by a copy of the follower from a filtered node
(note on the tail DAC's noise). In a tail step from 32 to 40 at tt its gate line was
back within 0.2 mV about 17 ns after the step, where the old line was still 2 mV low
and rang for about 35 ns. The sweep's tail currents moved by up to 11 % against the
rows above, with the amplitude per mA within 0.6 %, and the lowest class-C code for
1.0 V came to 44 at tt and 43 at ff_cold (DCO deck runs of 2026-12-22). The settling
table above holds for the old line only.

## Top amplitude

The sweep also saves the pair's threshold (`vth` of each device) and reads the
class-C crest margin of each row: the threshold minus the gate-drain voltage of each
pair device at its worst sample of the measuring window, which falls at the gate
crest, the worse of the two devices. The crest margin and the stress are
interpolated at the lowest class-C tail code that reaches 1.10 x target(AT_MAX),
the same point for both (note on the stress at the top amplitude). Sweeps at the
centre code set on the final core (16-finger pair, replica resistor 1 um, cascoded
tail) gave:

| corner | tail code at 0.99 V | crest margin | class-C amplitude at code 40 | class-C tail at code 40 | ratio of the classes per mA |
|---|---|---|---|---|---|
| tt | 45 | +0.219 V | 0.863 V | 0.247 V | 1.010 |
| ss_hot | 51 | +0.063 V | 0.777 V | 0.211 V | 1.017 |
| ff_cold | 40 | +0.340 V | 1.006 V | 0.304 V | 1.027 |
