# Noise: the StrongARM pair held at the inputs' crossing was off

**Failure.** The detector's input noise came out at 6.8 ps, with the pair's gm at
6 nS (noise.bbpd_noise, tt).

**Cause.** The pair's gates were both held at the voltage where fbd and fbbd cross.
With FB placed 60 ps after the REF source's edge, that crossing sat at 0.19 V, below
threshold, long before the comparator integrates.

**Fix.** A first run measures REF's delay through its driver. FB's crossing is
then placed on REF's crossing at the pin, and each device is held at its own
voltages at mid-integration. The pair's gm came to 0.74 mS and the detector's
noise to 0.18 ps (noise.bbpd_noise, tt).
