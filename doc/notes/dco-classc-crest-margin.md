# DCO core: the class-C pair reached triode at the crest at ss_hot

**Failure.** At the class-C tail code that gives the top amplitude (1.10 x 0.90 V =
0.99 V differential peak, AT_MAX = 8), the pair's threshold minus its gate-drain
voltage at the crest came to +0.101 V at tt, -0.076 V at ss_hot and +0.236 V at
ff_cold (dco.amp_sweep at the centre code set, 16 x 6 / 0.15 um pair a side,
replica resistor 8.5 um). At ss_hot the pair went into triode at the crest of every
cycle.

**Cause.** The margin is about the drain trough less the tail voltage less the
overdrive at the crest, whatever the gate bias. At ss_hot VCT sits 57 mV lower (it
follows VDD), the amplitude needs tail code 51, and the weak devices need a large
overdrive at the crest for the current pulses. The tail sat at 0.34 V there.

**Attempts.** A wider pair lowers the crest's overdrive. Doubled to 32 fingers a
side, with the coupling capacitors, gate resistors and replica scaled and the
replica's resistor cut to 6 um, it gave +0.208 V at tt and +0.053 V at ss_hot, but
class-C's phase noise at 1 MHz came to -100.6 dBc/Hz at tt against -109.8 with 16
fingers, and 4.9 dB worse than class-B's at one amplitude (blocks bench and
noise.measure_dco, tt). With 24 fingers the margin at ss_hot was +0.038 V and the
phase noise -102.8 dBc/Hz, 4.3 dB worse than class-B's. Both were reverted: the
pair's flicker and the tail's conversion to phase grow with its width.

**Fix.** The 16-finger pair stays, and the replica's resistor went from 8.5 to
1 um. The class-C gate bias drops by about 0.1 V and the tail with it, to 0.21 V at
tail code 40 at ss_hot, which gave a margin of +0.063 V at ss_hot (dco.amp_sweep,
centre code set). Class-C's phase noise at 1 MHz came to -112.3 dBc/Hz at tt
against class-B's -107.5, 2.7 dB better at one amplitude (noise.measure_dco at
CC 31, CF 27, tt). At ss_hot the tail is then below the cascoded DAC's knee (about
0.25 V there), so the DAC's switches leave saturation and its current follows the
tail again in class-C.
