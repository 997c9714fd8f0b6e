# BBPD: the trip point sat 20 to 34 ps after REF's crossing

**Seen.** Detectors bench (`bbpd_sweep.sp`): PD flipped when FB crossed VDD/2
27.0 ps after REF at tt, 33.8 ps at ss_hot and 19.8 ps at ff_cold. The loop bench
drives FB to the trip point and judges lock by the phase error at VDD/2 (note
"Transistor BBPD trips 27 ps late"), so the loop failed its 3 ps test.

**Cause.** The StrongARM starts to integrate only when REF is well above the tail
transistor's threshold and decides over some tens of ps while FB and FBB are still
moving: its effective sampling instant is late by a few gate delays, and those
change with process and temperature.

**Fix.** FB and FBB reach the input pair crosswise through one inverter each (a
gate delay of the same kind; non-inverting overall). Sizes tried at tt: 0.84/1.68
left +10 ps, two inverters in series gave -28 ps, 0.42/0.84 at 0.3 um length gave
about -1.5 ps; the last is in the block. Detectors bench afterwards: -0.1 ps at tt,
+1.9 ps at ss_hot, -3.5 ps at ff_cold (bbpd_offset_ps), every decision clean.
