# Fine and proportional banks: channel node overshoot at a code edge

**Failure.** `bank_cv_fine` at tt found 1.91 V over the whole run including
the code edges (1.80 V settled), `bank_cv_prop` 1.89 V. A one-unit run at
ff_cold (CF stepped with 50 ps edges, the tank nodes driven 1.3 +- 0.45 V)
put the fine unit's channel node S at 2.00 V and the proportional unit's SA,
SB at 1.98 V for about 20 ps after a rising input edge.

**Cause.** While S sits at VDD both MOS capacitors are depleted and S carries
only about 1 fF. A rising input couples through the local inverter's
gate-drain overlaps into S before the NMOS conducts: 0.11 V above VDD. The
node's junctions and the inverter's NMOS then see VDD + 0.11 V.

**Fix.** A 0.42 x 1 um nfet_01v8 capacitor from each channel node to VSS
(about 3 fF while the node is high). S is a virtual ground for the
differential signal, so the tank does not see it; the unit step is unchanged
(0.3282 fF fine, 0.02211 fF proportional at tt). The same one-unit run at
ff_cold: S 1.940 V, SA 1.934 V, SB 1.928 V (a 0.42 x 0.3 um capacitor left
1.969 V, 0.42 x 0.6 um 1.953 V). Whole banks, largest voltage over the run
with the code edges: `bank_cv_fine` 1.851 V at tt, 1.761 V at ss_hot, 1.939 V
at ff_cold; `bank_cv_prop` 1.845, 1.775, 1.933 V. The margin at ff_cold is
about 10 mV with ideal 50 ps input edges.
