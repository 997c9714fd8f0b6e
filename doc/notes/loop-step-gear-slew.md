# The step gear slewed too slowly for the loop bench's lock window

**Failure.** The loop bench (design review R1) steps REF by 20 ps at cycle 12 and
judges lock over the last 12 of the 28 cycles after the step. With the plan's 20 kHz
proportional unit the step gear's 16 units move 320 kHz, 1.0 ps a cycle, and with the
one-cycle loop latency the phase error is still 3 to 5 ps at the window's start: the
behavioural loop and the first swaps (doc/notes/loop-swaps.md, rows 1 and 3, loop at
tt) failed or passed the lock test by where the limit cycle stood at the step.

**Cause.** 20 ps at 1.0 ps a cycle plus one cycle of latency ends at cycle 33, inside
the window that starts at cycle 29.

**Fix.** The proportional unit is sized at 24 kHz (hawtc_dco_prop, pair width
0.46 um to 0.50 um: 24.25 kHz by bench bank_cv_prop at tt, against 21.45 kHz before).
The step gear then slews 1.2 ps a cycle and ends near cycle 29. The plan's
"about 20 kHz" and its bandwidth formula (12.7 MHz x dt_p / sigma_t) give about
2.2 MHz at sigma_t = 0.43 ps, inside the bandwidth row's 1 to 3 MHz; the Kp register
still trims up. Neither the bench's timeline nor its lock test was changed.
