# Fine bank: first unit stepped 0.22 fF

**Failure.** The first fine unit, two 0.42 x 0.2 um nfet_01v8 capacitors,
stepped 0.222 fF differential (215 kHz at 3.2 GHz) in a one-unit run of the
`bank_cv_fine` measurement at tt, against 0.33 fF (320 kHz).

**Cause.** The sizing took Cox W L of the drawn device. The step between
inversion and depletion over the 0.9 V swing is smaller: the effective length
and width are shorter (the model's lint and wint), the inversion capacitance is
below Cox, and the off state keeps overlap and a depletion capacitance. The
proportional unit's two lengths (0.15 and 0.165 um) gave the slope: about
2.6 fF per um of length at W = 0.42 um, with a 27 nm length offset.

**Fix.** 0.5 x 0.235 um, inside the same model bin as before (W 0.42 to 0.55,
L 0.18 to 0.25). `bank_cv_fine` at tt: 0.3282 fF, 318.4 kHz, every step of the
64 within 0.32815 to 0.32822 fF.
