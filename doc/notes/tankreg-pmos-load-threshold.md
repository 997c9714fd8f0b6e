# Tank regulator: PMOS mirror load starved the error amplifier

**Failure.** With a pfet_01v8 4 / 0.5 um mirror as the error amplifier's load,
VCT settled at 1.262 V (no load) and 1.254 V (6 mA) against a 1.300 V reference;
the diode side of the mirror sat at 0.51 V (scratch regulator bench, tt,
ideal 15 uA on IREF_REG, 6 mA load step).

**Cause.** pfet_01v8 at 4 / 0.5 um needs a source-gate voltage near 1.3 V for
30 uA (DC sweep at tt): the mirror left the output device in triode when the
pass gate had to sit near 1.45 V, so the amplifier had almost no gain.

**Fix.** pfet_01v8_lvt 16 / 0.5 um for both mirror devices: about 0.55 V for
30 uA and a saturation voltage near 0.1 V. The same bench then gave VCT =
1.304 V (no load) and 1.288 V (6 mA) at tt, 1.244 V and 1.224 V at ss_hot
(reference 1.236 V).
