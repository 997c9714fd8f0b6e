# Coarse bank: slow bottom-plate recovery after a turn-off

**Failure.** With the off-state bias PMOS at 0.42/0.5 um, `bank_cv_coarse`
(tt, 8 cycles of settling a code) showed a 16.2 fF step into code 32 and a
3.9 fF step into code 33, and smaller errors at every code where several bits
turn off together (steps 13.2/7.5 fF at 16/17, 11.8/9.2 fF at 8/9).

**Cause.** A unit that turns off leaves its bottom plates at 0 V; the PMOS
across each MIM brings them back to the tank common mode (1.3 V). At 0.42/0.5 um
this took about 10 ns (a one-unit run of the same measurement at tt: 3.90 fF
differential 0.25 ns after the turn-off, 3.25 fF after 10 ns). Until then the
junctions sit at low reverse bias and the unit shows more capacitance: 31 units
turning off at once left about 5 fF.

**Fix.** The PMOS is now minimum length (0.42/0.15 um): the plate is back in
about 5 ns (within 0.3 % of its final capacitance after 3.75 ns), and the off
state's loss fell slightly (smaller gate overlap on the plate). The bench
settles 16 cycles (5 ns) before its 8 measured cycles. `bank_cv_coarse` at tt
(final sizes): every step of the 63 between 10.593 and 10.603 fF. Band switching in the loop
waits about 1.3 us a decision, so 5 ns does not matter there.
