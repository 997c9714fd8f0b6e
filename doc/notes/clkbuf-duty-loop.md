# Clock buffer: the duty loop's gain

**Failure.** With VB driving the first inverters' gates directly (through a
resistor) the duty loop was stable at tt and ff_cold but rang at ss_hot with a
0.5 V tank: the duty swung between 41 and 59 % with a period of about 25 cycles,
and the measured duty came out at 53.3 %, in the three-stage and in a four-stage
chain alike.

**Cause.** Between VB and the duty sat the chain's whole DC gain (hundreds),
while the 3.2 GHz signal gained only about 2 a stage. Open loop at ss_hot,
0.5 V, the duty moved from 34.6 to 57.6 % for VB from 0.840 to 0.850 V:
23 % per 10 mV, fifteen times the 1.5 % per 10 mV that the gate's swing alone
gives. The loop gain therefore swung twentyfold with corner and amplitude.

**Fix.** Each first inverter is self-biased by RF (30 kohm) from its output,
and VB trims it through RI (30 kohm) into the gate: the first inverter's mean
output moves by RF / RI times VB's offset from the trip point, and only the
signal path's own slope at the period sets the loop gain. Stable at all three
corners at 0.5, 0.9 and 1.25 V, and at ss_hot down to 0.3 V; VB moves under
0.15 mV over each measuring window.

**Runs.** `benches/clkbuf_duty.sp` at ss_hot (amplitude steps of 40 ns);
the open-loop sweep was that deck with VB driven by a ramp.
