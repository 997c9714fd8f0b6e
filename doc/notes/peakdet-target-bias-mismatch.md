# Peak detector: the bias block's mismatch reaches the target

**Seen.** pdmm at tt, 30 samples, with IREF_PD from `hawtc_bias`: sigma 2.4 % of
the target, against about 1.9 % summed from the detector's own devices (input
pair 1.2 %, followers and replica 1.0 %, ladder 0.8 %). With the mismatch switched
off everywhere but in the bias block and the detector's mirror, nine samples still
spread by 1.8 %.

**Cause.** Since the tap current takes part of its step from IREF_PD, the trip
moves 0.19 % for each % of IREF_PD, and the bias block's output spreads by about
9 % (sigma, twelve operating points at tt): its PMOS mirror (2/1 um, 4 mV sigma
each) sits inside the beta multiplier's loop.

**Fix.** The share of IREF_PD in the tap current is held at about 16 %, where the
corner terms still cancel. A better-matched mirror in the bias block (larger
M3, M4 and outputs) would shrink this term but slows the block's start-up, so it
is left to the bias block's owner. The ladder went to 0.7 um width to take back
part of the spread: sigma 2.2 to 2.3 % at the three corners, 30 samples each.

**Now.** The tap current no longer takes a share of IREF_PD (note on the target and
the supply), so the bias block's spread reaches the target only through the
followers' sinks: pdmm at tt gives sigma 1.42 %.
