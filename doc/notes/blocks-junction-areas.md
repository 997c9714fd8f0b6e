# Blocks outside the core: transistors without junctions

**Failure.** The kit's FET subcircuits default to ad = as = pd = ps = 0, and
most transistors of the BBPD, bias block, clock buffer, dividers, peak detector
and tank regulator gave none, so their drains and sources had no junction
capacitance. The banks and the CML divider gave them; some bank values were
rounded, the proportional pairs' came from an older width, and one pmos of the
divide-by-2's converter had the perimeter of a narrower device.

**Fix.** Every kit transistor of those blocks, of the banks and of the benches'
own devices (REF driver, mirror loads) gives them per finger of width W:
ad = as = 0.29 W um^2 and pd = ps = 2 (W + 0.29) um. ngspice hands an
instance's m to the device inside the kit's subcircuit, so the values are those
of one copy: a w = 1 um nfet with m = 4 and ad = 0.29 showed 2.875 fF at its drain
at 0.9 V, as four separate instances did (1.546 fF without areas). The coarse
switch keeps the shared diffusion of its four fingers (two drain and three
source stripes), and mult stays where it only sizes the mismatch.

**Runs.** Each block's part of the blocks bench, called alone; before is the
same netlist without the areas (3e575b2) unless marked, and the BBPD after is
with its input inverters at 0.37 um (see the note on its trip):

| figure | corner | before | after |
|---|---|---|---|
| divider restart latency, first and worst of 4 phases | tt | -0.052, 0.104 ns | -0.026, 0.131 ns |
| | ss_hot | +0.056, 0.213 ns | +0.097, 0.254 ns |
| | ff_cold | -0.142, 0.144 ns | -0.124, 0.126 ns |
| divider fmax at 0.9 V, span check | tt | 6.8 GHz, pass | 6.0 GHz, pass |
| | ss_hot | 5.2 GHz, pass | 6.0 GHz, pass |
| | ff_cold | 7.6 GHz, pass | 7.6 GHz, pass |
| FB against FBB skew | tt, ss_hot, ff_cold | -0.13, +0.72, -2.04 ps | +0.43, +1.90, -1.71 ps |
| divider power | tt | 1.64 mW | 1.75 mW |
| buffer duty error | tt | 0.794 % | 0.795 % |
| | ss_hot | 0.74 % (a) | 0.725 % |
| | ff_cold | 1.07 % (a) | 1.084 % |
| buffer delay | tt | 164 ps | 178 ps |
| bias current, start after EN | tt | 14.96 uA, 125 ns | 14.96 uA, 130 ns |
| regulator VCT at 0, 6 and 1 mA, droop | tt | 1.3037, 1.2883, 1.2973 V, 168.1 mV | 1.3037, 1.2883, 1.2973 V, 168.3 mV |
| BBPD trip, window | tt | -1.28 ps, 0.0086 ps | +0.20 ps, 0.0087 ps |
| | ss_hot | +2.44 ps | +3.62 ps |
| | ff_cold | -4.85 ps | -4.71 ps |
| divider jitter, BBPD noise (noise paths) | tt | 337 fs, 184 fs (a) | 327 fs, 131 fs |
| peak detector trip at AT = 8, AHI setup | tt | -0.43 %, 4.75 ns | -0.42 %, 4.73 ns |
| | ss_hot | +0.39 %, 4.68 ns (a) | +0.42 %, 4.64 ns |
| | ff_cold | +0.50 %, 4.81 ns (a) | +0.50 %, 4.80 ns |

(a) The datasheet's clean-clone CI run on 6fb4234, whose blocks are those of
3e575b2.

The divider's figures were taken before the converter pmos's perimeter was mended
(2.78 to 2.98 um); the runs after it gave the same figures to 0.5 ps at every
corner.

Every block still works at every corner run. The divider's top frequency at
0.9 V fell at tt and rose at ss_hot, and stays at least 6.0 GHz, above the DCO's
3.79 GHz at ff_cold. The duty error moved by at most 0.02 points, the peak
detector's trip by at most 0.03 points and the regulator by less than 1 mV. The
BBPD's trip moved 7.9 ps at tt with the old input inverters, which its own note
mends.
