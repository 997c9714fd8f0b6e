# Transistor DCO drifts after its initial condition

**Failure.** With the transistor DCO core in the loop (loop, tt, --behav
all,-bias,-clkbuf,-div2_cml,-peakdet,-dco_core) the latency run measured
3.200270 GHz at CF 40 and trimmed the fine code to 40 + 3013/4096, yet in the closed
loop the DCO with CP at 0, its fastest, only held the phase error at +3 ps from
cycle 5 on, the step's slew ran at 2.3 ps a cycle (the step gear gives 1.0), and
the loop ended 7 ps late with 12 equal PD: the DCO had slowed by about 400 kHz.

**Cause.** The loop deck started every node but the DCO's from the operating point
with the tank at rest, and the DCO from the DCO deck's twelve state nodes. The
core's other nodes (the tail DAC's mirror, the IREF_DCO diode, the gate-bias
network around the named nodes) and the inductor currents (0 at the start under uic,
where the tail current flows through the coil halves) settle over tens to hundreds
of ns, and the frequency follows them, more than the 40 REF cycles can absorb.

**Fix.** The bench runs the loop deck 153 ns in reset (ARSTN low, codes at the
presets, REF running) from that state, and takes every node's voltage and every
inductor's current at the last TP maximum, 3 ns into a REF low phase; the latency
runs and the closed loop start from it (.ic with uic, and `alter @l...[ic]` for each
inductor). On the behavioural views it changed nothing that matters (row 8 of the
HAWTC note, Loop swaps); the transistor core's rerun is row 9.
