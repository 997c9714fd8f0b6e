# DCO: the tail DAC's reference noise sets the phase noise

**Failure.** The DCO's class-C phase noise at 1 MHz came to -93.2 dBc/Hz at tt,
-107.0 at ss_hot and -85.2 at ff_cold, and its FoM to 154.6, 168.0 and 146.8
dBc/Hz against the 185 dBc/Hz stretch row. Through the loop this gives 6.07 ps
of jitter at ff_cold against the 2.5 ps row, and a low-gear bandwidth of 0.85 MHz
there (blocks bench, runs of 2026-12-22). By source at tt, the tail DAC gave
-93.2 dBc/Hz, the pair -117.4, the coil -126.8, the tank's loads -138.1 and the
gate bias resistors -146.4.

| corner | L(1 MHz), dBc/Hz | tail DAC | pair | coil | FoM, dBc/Hz | jitter, ps |
|---|---|---|---|---|---|---|
| tt | -93.2 | -93.2 | -117.4 | -126.8 | 154.6 | 1.90 |
| ss_hot | -107.0 | -107.2 | -122.7 | -126.8 | 168.0 | 0.50 |
| ff_cold | -85.2 | -85.2 | -108.6 | -130.7 | 146.8 | 6.07 |

**Cause.** The DAC's 4 mA at tail code 40 is mirrored from IREF_DCO's 15 uA, a
ratio of about 270, and its gate line vgt has no filter below the helper loop's
16 MHz. The noise of the diode XTD and of the bias block's devices reaches the
tail multiplied by that ratio: 3.1 nA per root hertz at 1 MHz and 1.5 at 10 MHz,
40 % of its power flicker at 1 MHz (dco_tail_noise.sp, tt). The tail capacitor does
not shunt it at these offsets. The pair turns it into phase through the mean of
its effective ISF, which the kicks' slow part (amplitude turned into phase) keeps
away from zero. At ff_cold that slow part is largest, the ISF's peak sits about 48 degrees
from the waveform's zero crossing and its mean is 0.21 against 0.02 at tt.

**Fix.** The follower's gate is filtered by 210 k and 20 pF, a corner near 40 kHz,
and a copy of the follower with its load drives the DAC's gates from the filtered
node. The filter carries no DC current and the copy sits at vgt, so the operating
point stays. The copy adds 0.19 mW. A first version put 100 k and 20 pF on the DAC's
gates themselves. It gave 0.52 nA per root hertz at tt, but the gates kept the
charge that a switching bit gives back: 45 ns after a tail step from 32 to 40 they
sat 4.8 mV above vgt with 8 % more tail current, with a time constant of about 3 us.
The copy takes that charge back within about 17 ns, where the old helper loop rang
for about 35 ns (tail steps in the DCO deck, tt). The blocks bench's DCO noise part
gave these figures, ss_hot not run.

| corner | tail noise at 1 MHz, nA per root hertz | L(1 MHz), dBc/Hz | tail DAC | FoM, dBc/Hz | class-B L(1 MHz) | class-B FoM |
|---|---|---|---|---|---|---|
| tt, before | 3.06 | -93.2 | -93.2 | 154.6 | -95.8 | 158.0 |
| tt, after | 0.41 | -109.9 | -110.8 | 171.3 | -114.1 | 176.1 |
| ff_cold, before | 3.25 | -85.2 | -85.2 | 146.8 | -83.4 | 145.7 |
| ff_cold, after | 0.47 | -101.1 | -101.9 | 162.6 | -102.5 | 164.7 |

The range, the overlaps, the fine step and the proportional unit stay within 0.7 %,
and the centre amplitudes within 1.5 % (dco.measure). The amplitude sweep's rows
moved by up to 11 % in tail current, with the amplitude per mA within 0.6 %. In a
tail step at tt the old gate line was still 2 mV low 17 ns after the step and the
new one within 0.2 mV, so the old rows were read before their line had settled. The
tail DAC still leads in class-C. The bias block's noise now reaches it mostly
through IREF_BP and the class-C bias replica, which the filter does not cover. An
ideal filter on vbc took the tail noise at tt from 0.41 to 0.28 nA per root hertz.
The copy's own thermal noise gives most of the rest.

The blocks bench at ff_cold, run on the fixed core, gave 0.63 ps of jitter against
5.91 before, 0.55 ps in class-B against 8.18, and a low-gear bandwidth of 2.20 MHz
against 0.89. Its spur came to -48.1 dBc and its cold start locked in 22.5 us.
