# Coarse bank layout: unit cells with their own plates did not match the schematic

**Failure.** The first drawing placed 63 independent unit cells, each with its
own bottom plates, common-centroid about the centre unit. `signoff extract`
(netgen) found 126 MIMs in the layout against 12 in the schematic after merging
parallel devices, and 148 nets against 34.

**Cause.** The schematic gives every device of a bit `m={U}` inside one
`hawtc_dco_coarse_unit` instance, so the U units of a bit share one plate node A
and one plate node B: bit 5 is 32 MIM pairs in parallel between TP, A and B, TN.
Units with plates of their own are a different circuit to netgen. Writing the
schematic as 63 unit instances would match, but it is not the simulated circuit
of today's benches (about ten times the bank's devices in every DCO deck, and
other probe names), so the schematic was kept.

**Fix.** The layout ties the plates of each bit as the schematic has them. The
bits sit in column runs (columns 0, 1, 7, 8 bit 5; 2 and 6 bit 4; 3 and 5 bit 3
below one bit-4 unit and two bit-5 units; the centre column bits 2, 0 and 1), so
that most ties are met2 under a unit's own plates from one plate tab to the
next; the runs are joined by met1 lines in the row gaps and in channels above
and below the array. `signoff run signoff/hawtc_dco_coarse.toml --only
drc,lvs,pex`: netgen "Circuits match uniquely". The layout is mirror-symmetric
about the centre column; in y only bits 4 and 5 are centred (bit 3 sits in rows
0 to 3, the three smallest bits in the centre column).
