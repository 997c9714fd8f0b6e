# DCO core: class-C gave less amplitude per milliamp than class-B

**Failure.** With the pair at 16 x 6 / 0.15 um a side and the class-C gate bias
at 1.02 V, class-C gave 0.210 V of differential peak per mA of tail current at
tail code 24 and class-B 0.224 V/mA, at the centre code set (dco.amp_sweep, tt,
three class-C codes and one class-B code). One pair device conducted over 199 deg
of the cycle in class-C and 189 deg in class-B, and the class-C tail sat at
0.31 V, below the DAC's headroom, so the DAC gave 2.24 mA instead of 2.4 mA.

**Cause.** The tail capacitor holds the pair's mean current at the DAC's, so a
lower gate bias only moves the tail down. The narrow pair needs most of its gate
swing above threshold to carry that current, which sets a wide conduction angle
in either class.

**Fix.** A pair four times wider (64 x 6 / 0.15 um), the coupling capacitor grown
from 25 to 36 um square with the bias resistors cut to keep the gate time
constant, the padding capacitor cut from 15.35 to 13.27 um square to hold the
centre, and the replica's resistor cut from 20 to 11 um so that the class-C gate
bias sits near 0.88 V and the tail near 0.35 V at tail code 40.

**Now.** The wider pair of the fix was tried and reverted (note on the wide pair),
and so were 24 and 32 fingers a side (note on the crest margin). The design holds
the 16 x 6 / 0.15 um pair a side, the 25 um coupling capacitors and a padding
capacitor of 15.22 um square. The class-C gate bias comes from a replica at the
pair's current density (note on the class-C bias filter). Class-C is judged by the
pair's saturation at the gate crest and by its phase noise against class-B's, not
by its amplitude per mA.
