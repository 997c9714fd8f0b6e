# Transistor divide-by-16: FBB 56 ps behind FB, the loop settles 27 ps off

**Failure.** With the transistor divide-by-16 in the loop (loop, tt, --behav
all,-bias,-clkbuf,-div2_cml,-div16) the loop held its phase but 27 +- 2 ps off, FB
early: PD alternated between 1 and 0 while FB's rise came 25 to 31 ps before REF's.
The lock test failed on the phase error (30.2 ps) before and after the step.

**Cause.** FB and FBB leave hawtc_div16 through two path-select multiplexers and
inverters; in the latency run of that netlist FB rose through VDD/2 at 25.171 ns and
FBB fell through it at 25.227 ns, 56 ps later, so FB - FBB crossed zero at 25.202 ns.
The detector (the transistor StrongARM as its behavioural view) compares FB with
FBB, so the loop locks FB - FBB's crossing to REF, 31 ps after FB's own crossing.
The bench measures the phase error from FB's crossing (HAWTC design review R1).

**Fix (hawtc_div16, not the loop bench's).** FB and FBB need their crossings within
about 1 ps of each other: equal paths from the last retiming flop to both outputs.
Until then the loop swaps keep the behavioural divide-by-16.
