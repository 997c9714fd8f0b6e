# Fine bank layout: 35 fF between TP and TN

**Failure.** The first drawn fine bank passed DRC and LVS, but `signoff extract`
gave 35.2 fF of wiring capacitance between TP and TN and 65 fF on each of them:
about 50 fF differential in all, against the bank's 21 fF of tuning. Its units
had the MOS pair side by side on one diffusion, the TP and TN met3 buses 0.525 um
apart over the two gates, and the two collectors stacked above the array.

**Cause.** The buses of a column ran side by side over 16 x 13.3 um, and Magic's
met3 sidewall coupling at that spacing is about 80 aF/um. The stacked collectors
added their own side coupling, and each net's buses ran on under the other
net's collector.

**Fix.** XMP and XMN are drawn apart at the two ends of the unit, with the
inverter, XMD and the CF tracks between them, so the two buses of a unit are
1.86 um apart. Odd columns are mirrored, so across a column boundary a bus faces
one of its own net. The collectors run on met4 across the array, mirrored about
the middle VSS rail, where every column has two CF tracks. The mirrored columns
serve their rows in the reverse slot order, so TP and TN have tracks of the same
lengths beside them.

Extracted now: 38.3 fF on TP and 37.9 fF on TN, 9.2 fF of it between them; CF
takes 8.35 fF of TP and 8.32 fF of TN. `bank_cv_fine` at tt, with its include
pointed at build/extracted/hawtc_dco_fine.spice, gives code 0 at 36.89 fF
differential (13.24 fF on the schematic) and the unit at 0.3282 fF (318.4 kHz),
as on the schematic, with every step within 0.32809 to 0.32825 fF. The 23.6 fF
added at every code lowers the tank by about 23 MHz at 3.2 GHz, 2.2 coarse LSB.
