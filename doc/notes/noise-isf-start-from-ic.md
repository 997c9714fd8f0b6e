# Noise: an initial condition on the tank nodes overdrove the DCO

**Failure.** The ISF deck was first started from `.ic v(tp)=1.75 v(tn)=0.85` to skip
the start-up. The first nanoseconds ran at 3.4 V differential, the tank regulator's
VCT fell to 1.15 V, and frequency and gate bias were still drifting after 30 ns
(scratch run of dco_isf.sp, tt).

**Cause.** `.ic` holds the nodes through the operating point, where the coil is a
short: 0.9 V across its 2.4 ohm of winding put about 375 mA into the coil at the
start, many times the energy of the final swing.

**Fix.** A 1.2 pC start-up kick across the tank (12 mA for 100 ps), near the tank's
charge at 0.9 V. The amplitude came within 3 % of its final value in 10 ns and the
frequency within 1 MHz from the start (dco_isf.sp, tt).
