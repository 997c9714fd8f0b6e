# Peak detector: comparator kickback on the hold node

**Seen.** Deck `peakdet_trip.sp`, tt, nominal devices. With 100 fF hold capacitors
on S and R (replica at 4.5 times the followers' current) the comparator decided
AHI = 1 at S - R = -5 mV (AT = 0, amplitude at the target). Later, with the input
pair enlarged from 8/0.5 to 16/1 and the latch to 0.5 um length (to cut its
mismatch offset), it decided AHI = 0 at S - R = +5 mV (AT = 15).

**Cause.** When the StrongARM fires, its input pair's drains swing and couple back
through the gate-drain capacitance onto S and R. R is held by a conducting replica
follower; S only by its capacitor between the tank's peaks. The same kick therefore
moves S more than R, and it moves it within the comparator's aperture. More
input-pair capacitance, or less hold capacitance, or unequal sink currents on the
two nodes, turns that into an offset of several mV.

**Fix.** 400 fF on each of S and R, equal 8 uA sinks, and the 8/0.5 PMOS pair with
minimum-length latch devices; the trip run then found AHI in agreement with the
sign of S - R at every level over 2 mV at all three corners. A 16/1 pair with the
minimum-length latch, tried later to halve the pair's mismatch (about 1.2 % of the
target, one sigma), was clean at tt and ss_hot but decided AHI = 0 at S - R = +5.1 mV
at ff_cold, AT = 15, so the pair stays at 8/0.5.
