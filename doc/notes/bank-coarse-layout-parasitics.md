# Coarse bank layout: extracted LSB 11 % short, code 0 twice the schematic's

**Failure.** `bank_cv_coarse` at tt on the extracted netlist of the drawn bank
(`signoff extract signoff/hawtc_dco_coarse.toml`, the bench's deck with
build/extracted/hawtc_dco_coarse.spice in place of the schematic): LSB 9.44 fF,
code 0 342.5 fF, code 63 937.3 fF, Q 9.47 at code 0 and 8.98 at code 63. The
schematic gives 10.60 fF, 161.3 fF, 828.9 fF, 9.82 and 8.94.

**Cause.** Wiring the schematic does not hold, from the extraction: about
1.9 fF between a unit's A and B, most of it the switch's interleaved met1
fingers over its five stripes (counted about twice as plate load, since the
plates swing in antiphase); 1.7 fF a side between a plate and its tank node
(met4 over the plate's edge and tab, the pull-up's drain); 2.9 to 3.3 fF a
plate to VSS and the gate lines; and on the tank nodes 31.8 fF
between TP and TN (met4 strips side by side, the met5 bars over the other
node's strips) and 35.6 fF from each to VSS.

**Holds now.** The schematic's sizes are unchanged, and the bank keeps its 63 steps
within 0.05 LSB of each other (note on the plate ties' coupling). The tank padding
was cut to 14.19 um square to take the wiring, and the range rows (range_low,
range_high, band_overlap) are judged on the extracted banks (note on the drawn coarse
bank's range). Bringing the LSB back to 10.6 fF takes a larger MIM unit, which is not
made (coarse_lsb in `signoff/pending`).
