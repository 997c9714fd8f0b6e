# DCO core: the tail DAC's gate filter took microseconds to charge after EN

**Failure.** The tail DAC's gate filter (XRF, about 210 k, against XCF, 20 pF)
started from 0 V at EN. In a start-up deck from EN with the tank held still (bias
block, tank regulator, coil, banks and core, tail code 0, class-B, 2 ns step, tt),
vgf was 0.24 V 1 us after EN and 0.64 V at 3 us, against 1.348 V settled, and the
DAC's gate line vgd stayed near 0 V through the sequencer's BIAS and CLASSB states.

**Cause.** The filter's resistor alone charges its capacitor with a 4.2 us time
constant. A bypass of the resistor does not help enough, since IREF_DCO's 10 to
20 uA would still need 1.3 to 2.6 us to charge 20 pF.

**Fix.** The core times a precharge from EN with three RC delays of kit devices
(res_xhigh_po and MIM) into inverters:

| step | from EN, tt | what it does |
|---|---|---|
| boost | 0 to 0.34 us | a pfet from VDD charges vgf, with the resistor bypassed, above its final value; the diode XTD and its follower then pull it back |
| copy start | 0.68 us | the copy follower's drain closes, so the DAC's gates and the cascode bias stay at 0 V through the boost's overshoot |
| hold end | 1.24 us | the bypass opens; a half-size dummy, switched after it, takes back its channel charge |

The class-C bias filter is bypassed through the same hold. With the kit's
corners on the resistors and capacitors the times spread by about 2 to 1 between
ff_cold and ss_hot. The first version had a 1 um boost pfet: at ss_hot vgf was only
0.99 V when the boost ended, and it was still 2.3 mV low 1.4 us after the hold
ended. A 2 um bypass then left vgf 1.85 mV high at the release at ff_cold,
because the bypass's resistance slowed the pull back. The design holds the 3 um
boost and the 8 um bypass.

A start-up deck from EN (bias block, tank regulator, coil, banks and core, tail
code 32 and class-B as the sequencer sets them in BIAS, the tank held still by a
2 ns step) gave these times and errors on the final core. The error is vgf at the release against
IREF_DCO at the end of the 2.6 us run.

| corner | boost end | copy start | hold end | vgf error at release | after the release |
|---|---|---|---|---|---|
| tt | 0.34 us | 0.68 us | 1.24 us | 0.16 mV | 0.17 mV |
| ss_hot | 0.49 us | 0.96 us | 1.77 us | 0.17 mV | 0.11 mV |
| ff_cold | 0.24 us | 0.48 us | 0.88 us | 0.28 mV | 0.28 mV |

The DAC carries no current until the copy starts. At tt its gate line is within
about 1 mV of its final value 0.3 us later.
