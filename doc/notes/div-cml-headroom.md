# div2_cml: the latch stack had no headroom with regular-threshold devices

**Seen.** The first hawtc_div2_cml (regular nfet_01v8 in the tracking, holding
and clock pairs, clock pair 1 um) did not divide: Q and QB of both latches sat
within a few mV of each other at 3.2 GHz, 0.9 V differential peak, tt.
Operating point (TP = TN = 1.3 V, IREF_DIV 15 uA, tt): tail node 0.14 V, tail
device in triode (211 uA of the intended 300 uA); clock device Vth 0.80 V,
Vgs 1.15 V for 105 uA; data device Vth 0.84 V (source at 0.67 V, body effect).

**Cause.** The clock pair's gates are fixed at the tank common mode (1.3 V).
Three stacked devices, each with a body-effected threshold near 0.8 V, plus the
load's drop, do not fit under 1.8 V: the clock pair took 1.15 V of gate drive and
left the tail no saturation voltage.

**Fix.** nfet_01v8_lvt for the tracking, holding and clock pairs (their sources
sit ~0.3 V higher), tail units 2 x 0.5 um for a ~0.15 V saturation voltage, clock
pair 2 um (see div-cml-self-oscillation for the width).

**Run.** Operating point and 12 ns transient of the block alone, tt, header
/work/hdr/tt.spice, IREF_DIV 15 uA (scratch decks while designing; the divider
bench, benches/hawtcbench/divider.py, holds the final check).
