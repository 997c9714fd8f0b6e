# Coarse bank layout: plate ties beside each other spoiled the major carries

**Failure.** With the plates of a bit tied by an A line and a B line on
neighbouring met1 tracks, `bank_cv_coarse` at tt on the extracted netlist
(`signoff extract`, the bench's deck with the netlist in place of the
schematic and without its stress part) gave an LSB of 9.42 fF and steps of
8.14 fF at 7 to 8, 7.57 fF at 15 to 16 and 7.43 fF at 47 to 48 (-0.14, -0.20 and
-0.21 LSB).

**Cause.** Off, a bit's A and B plates swing in antiphase, so coupling between
its own A and B lines counts about twice as plate load: bit 4's lines ran side
by side for 46 um and the extracted A-B coupling of its units rose from 1.92 to
2.35 fF a unit. Lines and stubs also coupled to other bits' plates, which makes
a bit's weight depend on the code (the sum of the bits exceeds code 31 by
1.1 fF).

**Fix.** A and B lines of a bit run in different channels or far apart, with
two empty tracks between any two lines, and extra lengths of line (`X` in the
script) even out the plate load a unit carries across the bits; short stubs
beside bits 4 and 5's own plates take up the code-dependent part at 15 to 16
and 31 to 32. The same run on the bank as committed: unit steps from the bit
weights 9.54, 9.50, 9.50, 9.50, 9.48 and 9.47 fF (bits 0 to 5), every step of
the 63 between 9.00 and 9.89 fF against an LSB of 9.44 fF (DNL -0.046 at 47 to
48, +0.048 at 31 to 32).
