# Coil: coupling of the two halves had the wrong sign

**Failure.** The first hawtc_coil wrote both half-inductors from their tank end to
the centre tap (`LP TP np`, `LN TN nn`) with `KPN LP LN 0.5`. A differential current
then flows through LN against its dotted direction, the mutual inductance
subtracts, and the coil showed 0.5 nH differential instead of 1.5 nH: the coil
bench found no resonance in 2.8 to 3.6 GHz with 1.632 pF across it (dco_coil.sp,
tt: `meas ac f_res` failed, rp_ohm 9.8 ohm at the sweep's edge).

**Cause.** SPICE's coupling sign follows the node order of each inductor; a
centre-tapped coil needs the current path TP -> CT -> TN to run through both
halves in their dotted direction.

**Fix.** `LN nn TN 0.5n`: both halves now point along TP -> CT -> TN, so
Ldiff = 2 x 0.5 nH x (1 + 0.5) = 1.5 nH. dco_coil.sp at tt then gave L = 1.503 nH,
resonance 3.202 GHz; with RSH = 1.6 kohm, Q = 10.02 and Rp = 303 ohm.
