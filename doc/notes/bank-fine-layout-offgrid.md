# Fine bank layout: contacts off the 5 nm grid

**Failure.** The first KLayout DRC of the fine bank found 512 off-grid vertices on
each of poly, licon, li, mcon, met1, via, met2 and via2, and via2 and via3 cuts
narrower than 0.2 um.

**Cause.** The TP and TN stacks were centred on the middle of the 0.235 um gates,
at 0.5225 and 1.4475 um, so every cut and pad centred there had its edges on a
2.5 nm grid, and the cuts rounded to 0.195 um.

**Fix.** The stacks sit on 5 nm points (0.52 um from the unit's edge, and its
mirror image) with the gates where they were; the poly heads still enclose the
contacts by 0.05 um. The bank passes both decks.
