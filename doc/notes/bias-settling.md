# Bias: slow settling after start-up

**Failure.** The first `hawtc_bias` (PMOS mirror W/L 4/4 um, 0.2 pF MIM from PB to
VDD) started when EN rose, but overshot to 21 uA per output (11.4 uA at its
operating point then) and was still 1.3 % off 0.7 us after EN rose; the
sequencer's BIAS phase is 1 us (HAWTC architecture, Logic).

**Cause.** Fourteen 16 um2 PMOS gates hang on PB (about 2 pF with the MIM). After
the start-up kick, PB is pulled back only by the difference of the M4 and M2
currents, which the core's positive feedback makes small near its operating
point: a time constant near 150 ns.

**Fix.** PMOS at W/L 2/1 um (an eighth of the gate area) and no MIM on PB: the
outputs settle within 1 % 110 to 125 ns after EN rises at the three corners.

**Run.** `benches/bias_op.sp`, tt (instance X3), through
`benches/hawtcbench/clkbias.py --only bias`.
