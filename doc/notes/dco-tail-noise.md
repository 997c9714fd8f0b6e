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

**Fix.** Not made yet, since the core stays as it is for this work. The gate line
needs a low-pass well below 1 MHz between the helper and the DAC's gates (a
res_high_po and MIM of about 100 kOhm and 20 pF, for about 80 kHz), with the
follower kept for the charge that a switching bit gives back. A larger IREF_DCO
and longer DAC devices lower the flicker further. Without the tail's share the
estimate at tt is -117 dBc/Hz and about 178 dBc/Hz of FoM, still short of 185,
set by the pair and the coil.
