# DCO core: the class-C pair reached triode at the crest at ss_hot

**Failure.** At the class-C tail code that gives the top amplitude (1.10 x 0.90 V =
0.99 V differential peak, AT_MAX = 8), the pair's threshold minus its gate-drain
voltage at the crest came to +0.101 V at tt, -0.076 V at ss_hot and +0.236 V at
ff_cold, with the 16 x 6 / 0.15 um pair a side (dco.amp_sweep at the centre code
set). At ss_hot the pair went into triode at the crest of every cycle.

**Cause.** The margin is about the drain trough less the tail voltage less the
overdrive at the crest, whatever the gate bias. At ss_hot VCT sits 57 mV lower (it
follows VDD), the amplitude needs tail code 51, and the weak devices need a large
overdrive at the crest for the current pulses.

**Fix.** The pair doubled to 32 x 6 / 0.15 um a side. The coupling capacitors went
from 25 to 35 um square, the gate bias resistors from 11 to 5.5 um to hold the gate
time constant, and the class-B switch from 4 to 8 um. The replica is 1.5 um wide at
the new density, and its resistor was cut from 8.5 to 6 um, which puts the
class-C tail near 0.32 V at tail code 40 (ss_hot). With the doubled pair and the
8.5 um resistor the margin was +0.179 V at tt and +0.009 V at ss_hot; the 6 um
resistor gave +0.053 V at ss_hot.
