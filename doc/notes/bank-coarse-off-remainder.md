# Coarse bank: first LSB short by the off-state remainder

**Failure.** The first unit (two 3.1 x 3.1 um MIMs, 21.1 fF each, an 8 um
switch) stepped 7.9 fF differential instead of 10.6 fF (one-unit run of the
`bank_cv_coarse` measurement at tt: 2.78 fF off, 10.69 fF on).

**Cause.** Off, each MIM is in series with its bottom plate's parasitics: the
switch's gate overlap and fringe (about 2.9 fF for 8 um), its junctions (about
1 to 1.7 fF at 1.3 V reverse bias, more over the swing), the pull-down and the
bias PMOS: about 7 fF a side, a third of the MIM. The step is then
(C/2) C/(C + Cp), not C/2.

**Fix.** The switch grew to 10 um (for the Q at CC = 63 at ss_hot) and the
MIMs to 3.49 x 3.49 um (26.5 fF) so that (C/2) C/(C + Cp) = 10.6 fF
(`bank_cv_coarse` at tt: LSB 10.596 fF). Tying the bias PMOS's n-well to the
tank node (see "Coarse bank: bias PMOS over 1.95 V right after a turn-off")
moved its drain junction across the MIM and raised the LSB to 10.911 fF; the
MIMs are now 3.445 x 3.445 um (25.85 fF). `bank_cv_coarse` at tt: LSB 10.597 fF, code 0 161.3 fF, code 63
828.9 fF.
